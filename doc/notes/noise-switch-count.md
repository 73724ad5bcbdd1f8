# Switch noise in the noise estimate

## Seen
The noise command gave 195.9 uV rms input-referred at slow, code 23 (the CI run of 07954c4, and again with `signoff sim signoff/urbcds.toml noise --corner slow -j 1` on 4981cfd). Its PMOS follower term, 92.7 uV, is read from .noise of the two follower samples, taken with the switches in the state of each sample: the clamp and hold switches closed for the reference, the hold switch closed for the signal, and the filter reset switch closed in both.

## Cause
The switches' own thermal noise was therefore in the follower's spectra, and again in the kT/C terms (clamp, hold) and in the filter's 2kT/Cf. The filter reset switch enters because .noise holds the filter node on it, while in operation that node is floating on Cf when the clamp and hold switches open. Split by device at code 23 (the command's own summary, each group's two spectra combined as the command combines the totals):

| switches in the follower term | transistors | share, input-referred |
|---|---|---|
| hold switch and hold reset (sh MN1, MP1, MN2) | 3 | 52.5 uV |
| clamp switch (core, extracted) | 4 | 19.0 uV |
| filter reset switch (core, extracted) | 4 | 16.5 uV |

## Fix
The reference and signal analyses of the noise command now ask ngspice for its per-device summary and write it as a raw file. The command finds the switch transistors by the top-level nets of their channel (clamp node to the clamp's vcl, clamp node to the hold node, vcl to the hold node, filter node to ground), through the hierarchy of the schematic cells or the extracted core, and subtracts each one's total density from both spectra before they are combined. A switch group that is not found, a device without generators, or a raw file that is short or unreadable stops the command. The kT/C terms are unchanged, so each switch is counted there alone. The command prints one line saying so, the follower term without the switches (noise_sfp_uv), the term as it was read before (noise_sfp_closed_uv) and each group's share.

Both columns come from `signoff sim signoff/urbcds.toml noise --corner slow -j 1`, before on 4981cfd and after on this change; the rows noise (300 uV) and noise_stretch (200 uV) are met.

| figure at slow, code 23 | before | after |
|---|---|---|
| filter | 95.7 uV | 95.7 uV |
| NMOS follower | 52.8 uV | 52.8 uV |
| PMOS follower | 92.7 uV | 72.2 uV |
| clamp kT/C | 47.2 uV | 47.2 uV |
| hold kT/C | 70.5 uV | 70.5 uV |
| buffer | 103.2 uV | 103.2 uV |
| total | 195.9 uV | 187.1 uV |

The buffer's input pair still gives about 17 uV each to the follower term, through its gate capacitance on the hold node while the hold switch is closed. That is a sample of the buffer's noise frozen on Csh, distinct from the buffer's own noise at the ADC's sample, so it stays. The model bench still reads its follower variance with the switches closed.

## Check in the time domain
`make noise-time` runs the transistor chain at slow and the calibrated code on dark pixels with seeded equivalent sources at each block's input, sized from .noise of the same circuit (the follower and buffer sources from their input-referred spectra, the NMOS follower's from its output spectrum with the string's 4kTR added) and from the kT/C of the capacitors that the estimate reads. The output is read at 56 ns of the next pixel and divided by the chain's gain. Its record is the noise time record (doc/noise_time.md).

| figure, make noise-time on the circuit of 4981cfd | value |
|---|---|
| estimate of the same run, switches counted once | 187.1 uV |
| time domain, input-referred | 184.0 uV |
| 95% confidence interval | 175.3 to 193.7 uV |
| pixels | 780 in 3 runs of 260, seeds 1000 to 1002 |
| CPU time of the three transients | 170 min (57 min wall, run side by side) |

The samples of neighbouring pixels are uncorrelated (lag-one correlation −0.07 to 0.02 in the three runs), and the quadratic taken out of each run for the settling bias spans 3 to 16 uV. The estimate lies inside the interval, where the figure read with the switches closed, 195.9 uV, lies 1% above its top.
