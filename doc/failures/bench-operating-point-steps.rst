Slice operating point out of Newton steps
=========================================

With the write enable buffer in the decoder, 1 of the 30 mismatch samples at ss, 1.08 V, -40 C (seed 18,
schematic) gave no figure. Dynamic gmin stepping, true gmin stepping and source stepping each failed at
the operating point, and the transient operating point that followed stopped on a time step too small.
A resized decoder failed the same way at seed 9. The slice starts in power-down with VGND floating and
the bench's SENSE loads on VDDL, so the operating point has many nodes held only by leakage and by the
1e-15 S gmin, and the default limit of 100 Newton steps ran out in the first stepping method.

The mismatch deck now sets ``itl1=500``. Both samples then converged in dynamic gmin stepping, and
all 30 samples at ss and at ss_hot ran.
