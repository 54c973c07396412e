# Logic design notes

## Lost first burst in lane_rx_tb

The first run of lane_rx_tb on a two-burst PRBS7 words file at step 0 delivered only the second burst (bits = 64, errors = 36). The framing flops of rx_deserialise on rx_ck200 stayed unknown through the first burst. The testbench held rst_n and gate low from time zero by declaration, so their combined asynchronous clear never had a falling edge in simulation, and a flop with an asynchronous reset only resets on that edge.

The testbench now drives rst_n and gate low after time zero, as a reset flop does. The same holds in the slice: gate must come from a flop cleared by rst_n, so that the clear of the rx_ck200 domain sees an edge at reset. After the change the run gave errors = 0 and bits = 128.
