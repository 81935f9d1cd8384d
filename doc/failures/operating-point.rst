The whole neuron found no operating point
=========================================

With the final comparator in place, every gmin and source stepping pass of the trim deck failed, the
transient operating point stopped with "timestep too small" and every node read nan.

Cause: the neuron has many nodes that only a sub-nA current defines at DC (floating trim plates behind off
switches, the gates of off steering switches, the leak stack), so the Jacobian is close to singular once the
comparator's stages swing to a rail.

Fix: ``.option rshunt=1e12`` in the whole-neuron fixture and the readback deck. Gmin stepping then converges
at once. The shunt adds under 1 pA on any node, against a 40 nA synapse current and a 0.5 nA leak unit.
