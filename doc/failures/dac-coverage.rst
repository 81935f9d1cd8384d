No row read the DAC of synapses 1 to 7
======================================

Once spf_core was drawn, the dac bench read synapse 0's DAC in the extracted core and nothing else. Synapses 1
to 7 use the spf_dac schematic, which no row measured, so the planted fault that moves one MSB unit of spf_dac
to bit 2 was caught by nothing and stood in ``signoff/pending`` as a listed miss (``.ci/run`` on commit
5de7d6d).

Cause: the dac bench was written when synapse 0's DAC was an spf_dac instance, so one deck covered both. Drawing
the core split the two, and the deck followed the core.

Fix: the dac bench of ``signoff/spenfire.toml`` (``benches/dac_synapses.sp``) reads synapse 0's DAC and one
spf_dac on the core's gate lines, each output held at 0.1 V and 0.4 V, and takes the worst INL of the two.
``signoff/spf_core.toml`` keeps ``benches/dac.sp`` on the core alone. At tt without mismatch the two DACs
read 0.00222 and 0.00223 LSB, and with the fault applied 1.0017 LSB (``signoff sim signoff/spenfire.toml dac
--corner tt --samples 0``, on the working tree after commit ed70ac9, with and without the patch).
