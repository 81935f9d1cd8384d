The pattern deck counted one spike too many at ss_cold
======================================================

At ss_cold the pattern deck counted 11 spikes at code 8, while the model counted 10. The model's ten spike
times matched the transistors' first ten spikes after ready within 0.5 us.

Cause: the spike output of spf_pulse comes up high with the supply, because its timing capacitor starts
empty and refills at 20 nA only once the mirror is biased. At ss_cold it stays high until 27.5 us, and the
pattern deck releases rst_n at 20.25 us, so ready (25 us) arrives while spike is still high. The deck gated the
spike level by ready before looking for rising edges, so the step of the gated level at ready counted as a
spike. The held and trim decks look for edges after ready and were not affected.

Fix: the deck finds rising edges on the whole run and keeps those after ready. Note that the datasheet asks
for rst_n to stay low 50 us after the supply, and the pattern deck keeps its shorter reset so that its events
stay where the pattern places them.
