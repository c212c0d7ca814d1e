* the SR latches keep a state that no DC solution can choose, so each is
* held at the decision of the static DAC code through 500 Ohm
rq0 q0 hi 500
rq1 q1 hi 500
rq2 q2 hi 500
rq3 q3 hi 500
rq4 q4 lo 500
rq5 q5 lo 500
rq6 q6 lo 500

* 1 TOhm from every node to ground keeps the DAC segment nodes, which reach
* the circuit only through the kit's rppd model, from going singular while
* the DC search runs through wild voltages
.option rshunt=1e12
