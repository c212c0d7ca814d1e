// correction of both DACs' unit errors: y = v + E1 + H2(Er)
module dsm_cal #(
  parameter int FRACTION = 12,
  parameter int TABLE_WIDTH = 12,
  parameter int COEFFICIENT_FRACTION = 12
) (
  input  logic                      clk,
  input  logic                      reset_n,
  input  logic [6:0]                d,
  input  logic                      write,
  input  logic [4:0]                address,
  input  logic [15:0]               write_data,
  output logic [15:0]               read_data,
  output logic [3:0]                trim,
  output logic signed [FRACTION+5:0] y
);

  // H2 = a0 z^-1 + (1 - z^-1)(a1 z^-1 + a2 z^-2), fitted to ETF2 of the
  // nominal loop in the 4 MHz band (model.correction); a0 carries what
  // OTA1's finite gain leaves of ETF2 at DC
  localparam logic signed [15:0] A0 = 16'sd34;
  localparam logic signed [15:0] A1 = 16'sd6501;
  localparam logic signed [15:0] A2 = -16'sd1080;

  localparam int SUM_WIDTH = TABLE_WIDTH + 3;
  localparam int PRODUCT_WIDTH = SUM_WIDTH + 19;
  localparam int OUTPUT_WIDTH = FRACTION + 6;
  localparam logic [4:0] TRIM_ADDRESS = 5'd15;
  localparam logic signed [PRODUCT_WIDTH-1:0] HALF = PRODUCT_WIDTH'(1) <<< (COEFFICIENT_FRACTION - 1);

  // register port
  logic signed [TABLE_WIDTH-1:0] outer_table [7];
  logic signed [TABLE_WIDTH-1:0] inner_table [7];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int unit = 0; unit < 7; unit++) begin
        outer_table[unit] <= '0;
        inner_table[unit] <= '0;
      end
      trim <= 4'd15;
    end else if (write) begin
      for (int unit = 0; unit < 7; unit++) begin
        if (address == 5'(unit)) outer_table[unit] <= write_data[TABLE_WIDTH-1:0];
        if (address == 5'(unit + 8)) inner_table[unit] <= write_data[TABLE_WIDTH-1:0];
      end
      if (address == TRIM_ADDRESS) trim <= write_data[3:0];
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      read_data <= '0;
    end else if (address == TRIM_ADDRESS) begin
      read_data <= {12'd0, trim};
    end else if (address[2:0] == 3'd7 || address[4]) begin
      read_data <= '0;
    end else if (address[3]) begin
      read_data <= 16'(inner_table[address[2:0]]);
    end else begin
      read_data <= 16'(outer_table[address[2:0]]);
    end
  end

  // decisions
  logic [6:0] decisions;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) decisions <= '0;
    else decisions <= d;
  end

  // level and table sums of one code
  logic signed [3:0] level_now;
  logic signed [SUM_WIDTH-1:0] outer_now, inner_now;

  always_comb begin
    level_now = '0;
    outer_now = '0;
    inner_now = '0;
    for (int unit = 0; unit < 7; unit++) begin
      if (decisions[unit]) begin
        level_now = level_now + 4'sd1;
        outer_now = outer_now + SUM_WIDTH'(outer_table[unit]);
        inner_now = inner_now + SUM_WIDTH'(inner_table[unit]);
      end else begin
        level_now = level_now - 4'sd1;
        outer_now = outer_now - SUM_WIDTH'(outer_table[unit]);
        inner_now = inner_now - SUM_WIDTH'(inner_table[unit]);
      end
    end
  end

  // H2 reads only past codes, as c1 Er[n-1] + c2 Er[n-2] + c3 Er[n-3]. The
  // last two products are formed a clock early from the delay line, because
  // the whole sum in one clock missed setup by 1.4 ns at the slow corner.
  localparam logic signed [15:0] C1 = A0 + A1;
  localparam logic signed [15:0] C2 = A2 - A1;
  localparam logic signed [15:0] C3 = -A2;

  logic signed [SUM_WIDTH-1:0] inner_1, inner_2;
  logic signed [PRODUCT_WIDTH-1:0] term_2, term_3, products;
  logic signed [OUTPUT_WIDTH-1:0] shaped_now;

  always_comb begin
    products = PRODUCT_WIDTH'(C1) * PRODUCT_WIDTH'(inner_1) + term_2 + term_3;
    shaped_now = OUTPUT_WIDTH'((products + HALF) >>> COEFFICIENT_FRACTION);
  end

  logic signed [3:0] level;
  logic signed [SUM_WIDTH-1:0] outer;
  logic signed [OUTPUT_WIDTH-1:0] shaped;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      level <= '0;
      outer <= '0;
      shaped <= '0;
      inner_1 <= '0;
      inner_2 <= '0;
      term_2 <= '0;
      term_3 <= '0;
    end else begin
      level <= level_now;
      outer <= outer_now;
      shaped <= shaped_now;
      inner_1 <= inner_now;
      inner_2 <= inner_1;
      term_2 <= PRODUCT_WIDTH'(C2) * PRODUCT_WIDTH'(inner_1);
      term_3 <= PRODUCT_WIDTH'(C3) * PRODUCT_WIDTH'(inner_2);
    end
  end

  // output
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) y <= '0;
    else y <= (OUTPUT_WIDTH'(level) <<< FRACTION) + OUTPUT_WIDTH'(outer) + shaped;
  end

endmodule
