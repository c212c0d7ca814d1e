// self-checking testbench of dsm_cal against the model's vectors
`timescale 1ns / 1ps

module dsm_cal_tb;

  localparam real PERIOD = 7.8125;
  localparam int RESET_CLOCKS = 4;
  localparam int SETTLE_CLOCKS = 8;

  logic clk = 1'b0;
  logic reset_n;
  logic [6:0] d;
  logic write;
  logic [4:0] address;
  logic [15:0] write_data;
  logic [15:0] read_data;
  logic [3:0] trim;
  logic signed [17:0] y;

  dsm_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int file;
  int failures = 0;
  int compared = 0;
  int readbacks = 0;
  int unknown_outputs = 0;
  int reset_checks = 0;

  function automatic logic [6:0] thermometer(input int code);
    return 7'((1 << code) - 1);
  endfunction

  function automatic int read_number(input string what);
    int value;
    if ($fscanf(file, "%d", value) != 1) $fatal(1, "vectors: cannot read %s", what);
    return value;
  endfunction

  task automatic check_known(input string when);
    reset_checks++;
    if ((^{y, trim, read_data}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output %s: y %b trim %b read_data %b", when, y, trim, read_data);
    end
  endtask

  task automatic write_register(input int where, input int value);
    @(negedge clk);
    write = 1'b1;
    address = 5'(where);
    write_data = 16'(value);
    @(negedge clk);
    write = 1'b0;
  endtask

  task automatic expect_register(input int where, input int value);
    @(negedge clk);
    address = 5'(where);
    @(negedge clk);
    readbacks++;
    if (read_data !== 16'(value)) begin
      failures++;
      $display("register %0d reads %0d, written %0d", where, $signed(read_data), value);
    end
  endtask

  initial begin
    string path;
    int latency, history, sections, trim_code, count, position, extra;
    int outer[7], inner[7];
    int codes[$], expected[$];

    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "vectors: cannot open %s", path);
    latency = read_number("latency");
    history = read_number("history");
    sections = read_number("section count");
    if (sections < 1) $fatal(1, "vectors: no section");

    // reset with every input unknown
    reset_n = 1'b0;
    d = 'x;
    write = 1'bx;
    address = 'x;
    write_data = 'x;
    #1;
    check_known("in reset");
    repeat (RESET_CLOCKS) begin
      @(negedge clk);
      check_known("in reset");
    end
    d = '0;
    write = 1'b0;
    address = 5'd15;
    write_data = '0;
    @(negedge clk);
    reset_n = 1'b1;
    repeat (SETTLE_CLOCKS) begin
      @(negedge clk);
      check_known("after reset");
    end
    if (trim !== 4'd15 || read_data !== 16'd15) begin
      failures++;
      $display("TRIM after reset: port %0d, register %0d", trim, read_data);
    end
    if (y !== -18'sd28672) begin
      failures++;
      $display("output after reset with empty tables and code 0: %0d", y);
    end

    for (int section = 0; section < sections; section++) begin
      trim_code = read_number("TRIM");
      foreach (outer[unit]) outer[unit] = read_number("outer table");
      foreach (inner[unit]) inner[unit] = read_number("inner table");
      count = read_number("code count");
      codes.delete();
      expected.delete();
      for (int index = 0; index < count; index++) begin
        codes.push_back(read_number("code"));
        expected.push_back(read_number("expected output"));
        if (codes[index] < 0 || codes[index] > 7) $fatal(1, "vectors: code %0d", codes[index]);
      end

      // tables through the register port
      write_register(15, trim_code);
      foreach (outer[unit]) write_register(unit, outer[unit]);
      foreach (inner[unit]) write_register(unit + 8, inner[unit]);
      expect_register(15, trim_code);
      foreach (outer[unit]) expect_register(unit, outer[unit]);
      foreach (inner[unit]) expect_register(unit + 8, inner[unit]);
      if (trim !== 4'(trim_code)) begin
        failures++;
        $display("TRIM port %0d, written %0d", trim, trim_code);
      end

      // codes, each changed at a falling edge as the retiming flip-flops do;
      // at each falling edge the output holds the code from latency + 1 edges
      // before
      for (int index = 0; index <= count + latency; index++) begin
        @(negedge clk);
        position = index - latency - 1;
        if (position >= history) begin
          compared++;
          if (y !== 18'(expected[position])) begin
            failures++;
            if (failures < 20)
              $display("section %0d code %0d: output %0d, model %0d", section, position, y,
                       expected[position]);
          end
        end
        if (index < count) d = thermometer(codes[index]);
      end
    end

    if ($fscanf(file, "%d", extra) == 1) $fatal(1, "vectors: data after the last section");
    $display("vectors = %0d", compared);
    $display("readbacks = %0d", readbacks);
    $display("reset_checks = %0d", reset_checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
