The whole neuron found no operating point
=========================================

With the final comparator in place, every gmin and source stepping pass of the trim deck failed, the
transient operating point stopped with "timestep too small" and every node read nan.

Cause: the neuron has many nodes that only a sub-nA current defines at DC (floating trim plates behind off
switches, the gates of off steering switches, the leak stack), so the Jacobian is close to singular once the
comparator's stages swing to a rail.

Fix: ``.option rshunt=1e12`` in the whole-neuron fixture and the readback deck. Gmin stepping then converges
at once. The shunt adds under 1 pA on any node, against a 40 nA synapse current and a 0.5 nA leak unit.

Later the shunt was not enough. In a full run the trim deck's sixth mismatch sample at tt converged only by
ngspice's transient fallback after every gmin and source stepping pass had failed, and the drift's held run at
ss_cold and 70 C found no operating point at all, so that corner gave no drift figure. The fallback leaves
latches and floating plates wherever the stepping happened to stop, so a run that starts from it measures an
arbitrary state.

Fix: the whole-neuron decks (trim, held, idle and pattern) no longer solve an operating point. Like the startup
bench, they ramp vdd and ibias from zero over 5 us and start the transient from that ramp (``uic``), as a chip
powers up, and hold rst_n low through the settling. The drift's held runs load the code through trim_in from
their first reset and never search.
