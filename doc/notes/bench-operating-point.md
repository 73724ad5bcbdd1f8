# Operating point at the fast corner

## Seen
The chain bench with the fast corner's models at -20 C (and, in that hand run, a 3.3 V supply) stopped with 'Timestep too small' at the initial time point. Gmin and source stepping failed, and ngspice's transient fallback failed on the isolated well's substrate diode in the NMOS follower. Ramping the supplies from zero ran, but then the follower's 420 ns bias filter was still settling when the measured pixels came, and the figures were tens of millivolts off.

## Cause
At -20 C the kit's well diodes have saturation currents near 1e-18 A, and with several nodes held only by capacitors at the start of a pixel the Newton iteration did not converge.

## Fix
Every deck sets rshunt=1e13, 10 TOhm from each node to ground, which leaves at most 0.36 pA per node at 3.6 V. The operating point then converges at every corner, and the chain and linearity benches start settled from DC supplies. The clocks that are high at the start of a pixel are written falling first, so at time zero the filter, its window and the clamp are closed and the nodes they hold are defined. The calibration bench still ramps its supplies from zero, as a power-up does.
