The master's cascode leaves saturation when hot
===============================================

The readback at tt shows the cascode of every master unit 11 mV below its saturation voltage at 70 C and
1.08 V, and 35 mV below at 70 C and 1.32 V. Every DAC device keeps at least 58 mV.

Cause: in the low-voltage cascode master the cascode's drain is the stack's gate, so its drain-source voltage
is the stack's Vsg less the stack's Vsd. Vsg falls with temperature while the saturation voltage rises.

Fix: open. The master's stack Vsd can be lowered with a weaker cascode-bias chain, at the cost of the DAC
stack's margin, or the master's stack can be given its own longer segment to raise Vsg. The figure is printed
as ``margin_min_mv`` by the readback deck, which no locked row bounds.
