# What the buffer must settle in the channel

The hold node does not step once per pixel. Csh is reset to vcl from 60 to 70 ns and joins the clamped node at 72 ns, which still sits at vcl because the clamp is closed until 98 ns. The large movement comes with the second filter reset at 100 ns, when the clamped node drops by the reference level times the follower and clamp gains, then climbs back through the signal phase until fi opens at 178 ns. The hold switch opens at 198 ns and leaves only its charge injection, and the ADC samples `out` at 256 ns (56 ns of the next pixel). The buffer therefore has 156 ns after the fast drop, 78 ns after its input stops moving and 58 ns after the last, small step.

The start-up and settling bench (benches/buffer_settle.sp) drives the real follower, clamp and hold cells from a filter node that follows the reset RC at λ = 1.3, with the bias cell feeding the buffer and every supply ramped from zero over 1 us. The front end is a bench source, so the reference level is fixed at 1.3 V.

| corner | drop at 100 ns | dark against 0.6 V held level | residual at the sample | start-up error | buffer current |
|---|---|---|---|---|---|
| typ | 0.676 V | 0.316 V | 4.1 uV | 7.2 uV | 211 uA |
| slow | 0.674 V | 0.316 V | 11.2 uV | 28.7 uV | 203 uA |
| fast | 0.670 V | 0.316 V | 1.8 uV | 3.2 uV | 220 uA |
| slow_cold | 0.684 V | 0.316 V | 2.5 uV | 62.5 uV | 201 uA |

The residual is the worst of a dark pixel after a 0.6 V pixel and the reverse, taken as the change of out − hold between the sample and 534 ns later with the hold switch kept open. The start-up error is the change of out − hold between the samples of pixel 8 (the first calibration pixel, 1.6 us) and pixel 10. Its largest value is at slow_cold, where the weak vbnc diode recharges its bypass capacitor slowly. The figures come from one run of `signoff sim signoff/urbcds.toml buffer_settle --corner NAME --samples 0 -j 2` at each corner, after the noise change in fcbuf.

The buffer's current here is about 10% above the loop-gain bench's because the bias cell delivers slightly more than 10 uA into ibias. The loop-gain bench starts from DC supplies. Its operating point needs ngspice's gmin stepping at all four corners, which completes, and it never falls back to source stepping or the transient.
