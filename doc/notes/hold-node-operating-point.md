# Operating point of the chain and linearity benches

## Seen
At typical and slow the chain and linearity benches printed "gmin stepping failed" and "source stepping failed" and reached their operating point only through ngspice's transient fallback (CI signoff runs and `signoff sim signoff/urbcds.toml chain --corner typ`). The fallback left the hold node at 0.16 V (typ), 0.17 V (slow), 0.01 V (slow_cold) and 1.35 V (fast), and the buffer that follows it outside its linear range.

## Cause
At time zero shr and sh are both low, so the hold node sits between two open switches and the buffer's input gate, with no DC path but leakage and the 10 TOhm shunts. The buffer closes a unity-gain loop around whatever that node does, and the Newton iteration does not converge. Removing the buffer from the deck, or tying the hold node to 1.4 V with a source, made the operating point converge at slow. Small unrelated changes (one capacitor less in another cell, a fixed vbnc) also made it converge at typical, so a converging run without a fix proves little.

## Fix
The static inputs shared by the chain and linearity benches set `.ic` on the hold node and on the idle comparator's two input nodes (xcomp.xp, xcomp.xn), all at 1.4 V, the vcl level that the hold reset and the auto-zero give them. The hold node alone was not enough: at slow the operating point still failed until the comparator's floating inputs were set as well, and once it fails, the fallback drops the `.ic` values. With all three the operating point converges by gmin stepping alone at all four corners. This was checked first on short transients of the chain deck at typ, slow, fast and slow_cold, then in the logs of the chain and linearity benches at the four corners (`signoff sim signoff/urbcds.toml chain --corner NAME --samples 0 -j 1`, and the same for inl), none of which prints a stepping failure or the transient fallback.

The comparator bench stored nothing on its input capacitors at time zero either, and at slow its operating point also fell back to a transient one (`signoff sim signoff/urbcds.toml comp --corner slow --samples 0 -j 1`). Its deck sets the same two inputs to vcl, and its log at the four corners shows no stepping failure.

With the hold node alone set, the comparator's input started low and its preamp tail node later dipped to about −0.1 V, so the chain's overstress probe read 3.40 V across xcomp.xmpt at typical. With the comparator's inputs at 1.4 V the probe reads 3.36 V at typical, as before.
