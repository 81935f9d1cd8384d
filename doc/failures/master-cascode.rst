The master's cascode leaves saturation when hot
===============================================

The readback at tt shows the cascode of every master unit 11 mV below its saturation voltage at 70 C and
1.08 V, and 35 mV below at 70 C and 1.32 V. An operating-point sweep of the mirror and one DAC at full scale
into 0.42 V puts it 123 mV below at ff, 70 C and 1.32 V.

Cause: in the low-voltage cascode master the cascode's drain is the stack's gate, so its drain-source voltage
is the stack's Vsg less the stack's Vsd. At ff and 70 C the stack's Vsg is too small to hold both the stack
and the cascode above their saturation voltages. The same sweep with two or three cascode-bias sinks instead of
four moves the margin to the master's cascode but drops the DAC stack to 0 or 45 mV at some corner, so the
cascode-bias chain cannot buy both.

The master's cascode sits inside the diode loop, so its state hardly moves the copy. The sweep reads a full
scale of 299.3 nA at ff, 70 C, against 299.8 nA at 0 C, a shift of 0.2%. The design keeps four sinks, which
holds every DAC stack at least 98 mV above saturation at every corner and temperature. The readback prints the
master's cascode margin as ``master_cascode_margin_mv`` apart from the DAC margins, and the gap stays open
until the master is given more Vsg than the DAC units without spoiling their match.

With the three-segment unit and the extracted core, the readback puts the master's cascode 36.6 mV above its
saturation voltage at tt, 0 C and 1.08 V, but 1.2 mV below at ss_cold, 70 C and 1.08 V and 150 mV below at
ff_hot, 70 C and 1.32 V. The master's copy error stays at 0.059% or less in every case, and every DAC stack
stays at least 56.6 mV above saturation (run of ``.ci/run`` on commit 5de7d6d).
