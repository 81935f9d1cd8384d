An output switch read gm/ID 13.7 while delivering
=================================================

The readback's second operating point, with every synapse delivering code 15 into a membrane held at 0.42 V,
read gm/ID 13.7 on the MSB output switches at ss_cold, 0 C and 1.08 V. The first operating point, with every
DAC on its dump side, had never seen it.

Cause: the steering switches were minimum-length NMOS. Their halo implant lifts the threshold to 0.58 V at ss
and 0 C with the source at 0.42 V, which leaves a 1.08 V gate only about 80 mV of overdrive, so the switch ran
in moderate inversion.

Fix: both switches of every steering pair are 0.5 um long. A one-device sweep at ss, 0 C, source at 0.42 V
and 160 nA reads a threshold of 0.40 V and gm/ID 5.0, with a drop of 6.6 mV. The readback then reads at most
12.22 at ss_cold, set by the PMOS units again.
