# Chain noise against the stretch row

## Seen
The noise estimate at slow was 214 uV rms input-referred (CI run on a clean clone of commit 53bd592, code 22), against the specification's 300 uV row and its 200 uV stretch row. Its terms were the filter 96.9 uV, the NMOS follower 52.7 uV, the PMOS follower 99.2 uV, the clamp 47.2 uV, the hold 70.5 uV and the buffer 128.7 uV.

## Cause
The buffer's 2 gamma kT/C into its 3 pF load, and the PMOS follower's noise stored on Ccl and Csh, were the two largest terms. Each had to fall by about a fifth to bring the sum under 200 uV. The filter, clamp and hold terms are set by capacitors that also set lambda and the clamp divider, so they were left alone.

## Attempts
Every figure below comes from single runs of the noise command at slow (`signoff sim signoff/urbcds.toml noise --corner slow -j 1`) on the change named.

| attempt | change | buffer term | PMOS follower term | total |
|---|---|---|---|---|
| 1 | buffer's own load 2 pF, its devices scaled by 4/3 | 113.2 uV | 99.6 uV | 205.2 uV |
| 2 | PMOS follower's source degenerated, on the first cut of the buffer | 128.8 uV | 91.8 uV | 210.1 uV |
| 3 | buffer's own load 3 pF, its devices scaled by 5/3 | 103.2 uV | 99.9 uV | 199.4 uV |
| 2 and 3 | both | 103.2 uV | 92.7 uV | 195.9 uV |

The buffer's steps are described in the note on buffer noise at 3.0 V, 85 C, and the follower's in the note on the PMOS follower's source degeneration.

## Fix
Attempts 2 and 3 together are the design. The CI run on a clean clone of commit 07954c4 gave 195.9 uV at slow, code 23, lambda 1.225. The power at typical rose from 2.70 mW to 3.16 mW in the same run, within the specification's 3.5 mW. At 3.6 V with ff devices it is 3.54 mW, where the specification gives no limit.

The per-device split made for attempt 2 shows that the noise command reads the clamp and hold samples with their switches closed, so the switches' thermal noise appears in the follower term as well as in the kT/C terms. The hold switch alone gives 51.5 uV of the follower term at code 22. The estimate therefore counts that noise twice and errs high. The command was not changed.
