The logic started with unknown outputs under d_cosim
====================================================

Icarus under d_cosim sets rst_n low at time 0 without a falling edge, so flops reset on ``negedge rst_n`` stayed
unknown until the first clock edge and clr was undefined for the first 0.5 us.

Fix: the flops reset on ``posedge reset`` with ``reset = ~rst_n`` as a continuous assignment, which does produce
an edge at time 0. Yosys folds the inverter back into reset-low flops.
