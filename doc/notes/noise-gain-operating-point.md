# Noise command's trim search at slow

## Seen
The noise command's first gain deck at slow (code 16, DC supplies, clocks running from time zero) printed "gmin stepping failed" and "source stepping failed", and the command stopped on it.

## Cause
With the clocks at their start-of-pixel levels the channel's operating point does not converge at slow on its own, which is the chain bench's known problem.

## Fix
The search's gain deck ramps its supplies, vcl and the pixel from zero over 1 us, as the calibration bench does, and reads a dark and a 0.6 V pixel after four settling pixels. The noise deck itself keeps its static switch levels, where the operating point converges.
