Long dump switches leaked 1% of full scale when hot
===================================================

With both switches of every steering pair lengthened to 0.5 um, the DAC headroom bench read a full scale of
297.4 nA at ff_hot against 300.6 nA before. At code 15 no unit feeds the dump node, so it falls toward 0 V,
and the off dump switches, now without the halo's threshold rise, sit near zero gate-source voltage and leak
about 3 nA. The trim delivers its reference at code 15 and the charge measurement runs at code 2, so the loss
would shift the trimmed charge by about 1% at ff_hot.

Fix: only the output switches are 0.5 um long. The dump switches stay at minimum length, where the halo keeps
them off, and their source near 0.25 V leaves them enough overdrive when they are on. Full scale at ff_hot is
300.8 nA again (``dac_headroom``).
