# Retimer bench missed its first reset

The first run of tb/retimer_tb.sv failed its first case (n = 5, skew -2 word cycles) with every output unknown, while the other 98 cases of the sweep passed. The bench declared rst_n with an initial value of 0, so the first case drove it from 0 to 0 and the retimer's asynchronous reset never saw a falling edge. Every register kept its unknown power-up value until the second case.

The bench now starts rst_n at 1, so each case drives a real falling edge with all clocks stopped. The same case passes after the fix, and it stays in the sweep.
