The neuron model stopped charging after its first step
======================================================

In the first run of the logic testbench every search settled on trim 0 and the model never fired, although
synapse 0 was delivering at code 15.

Cause: the model's time step declared its charge increment with an initializer inside the ``forever`` loop of
an ``initial`` block (``real arriving_fc = input_na() * ...``). Such a variable is static, so its initializer
runs once at time 0, when nothing is selected, and every later step added zero. Icarus only warns that static
initialization needs an explicit lifetime.

Fix: the increment is declared at the top of the block and assigned in each step.
