The readback misread the follower and the start-up cell
=======================================================

Once spf_neuron held the follower and the start-up cell, the readback stopped twice.

First it found three cascode lines (mem, the dump line and vcp) where it expects one. It took as a cascode
every stack that sits on the drain of a vbp source stack, and the follower's input pair sits on its tail, a
plain copy of vbp. Fix: the cascode line is the gate of the master's own cascodes, the stacks that sit on a
source stack and drain into vbp.

Then it stopped on the start-up cell's sense copy, a vbp stack that carries only 13 to 520 pA of leakage once
the cell has let go, and whose segments' currents differ by up to 42%, so the stack gm/ID has no meaning there.
Fix: a copy or cascode-bias stack that carries less than 1 nA is listed as off and not judged, as an off switch
is. A master, DAC or reference stack without current stops the readback.

Output switches now have a minimum-length segment in series, and each switch is read as one stack from its end
away from the unit. The worst on switch reads 10.04 per volt against 4.96 for the lone 0.5 um device.
