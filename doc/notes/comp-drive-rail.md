# Comparator on the drive rail

The comparator runs from vdrv and vssa, with only its 1.2 V output stage on vddd. No device of the cell touches vdda, and every n-well sits on vdrv, the preamplifier pairs included (their wells were tied to the tails before). The bias cell sinks 10 uA from the ibias pin. Inside the cell the PMOS diode MP0 (6/2 um) on vdrv takes that current through the enable switch MEN, and MPT and MPT2 copy it four times into the two tails as before. The NMOS mirror MB0, MB1 and MBD and the vdda pull-up MPU are gone.

## Disabled state

With en low every node is driven or held:

| node | held at | by |
|---|---|---|
| pbias | vdrv | MPP |
| ibias | vssa | MHI, so the sink draws from ground and nothing flows from vdrv |
| tail, tail2 | vssa, where the input pair and the second pair are off | MHT (2/0.6 um), MHT2 |
| xp, xn | ref_hi | the bleeds MBLP and MBLN (held through MRP and MRN at first, which loaded the buffer output, as the idle-input note records) |
| rnode | ref_hi | MSH |
| ga, gb | ref_lo | MOA, MOB |
| latch and output latch | reset | stbn high, enb clears q |

Holding xp and xn also gives the bench an operating point of its own: the bench starts with en low and raises it within 1 ns, so the `.ic` on the input nodes is removed. No run at any corner logs a gmin or source stepping failure or a transient operating point.

The stack order of the gates was chosen for the kicks that the clock edges leave on internal nodes. In the strobe gate en is the bottom device, so that no gate held high while enabled sits beside a node that strobe and test edges kick below ground. In the output latch enb is the top device, so that the enable edge lands on a node whose other neighbour has its gate low.

## Figures

| run | result |
|---|---|
| `signoff sim signoff/urbcds.toml comp --corner typ --samples 30 -j 2 --out build/run.comp` | 3 sigma 0.72 mV (sigma 0.241 mV), mean −0.11 mV, samples −0.45 to +0.45 mV, all 30 measured; the row reads 0.61 mV |
| same, `--samples 0`, typ | offset −0.15 mV, 93.4 uA enabled, 0.12 uA disabled |
| same, slow | −0.25 mV, 92.8 uA, 0.10 uA |
| same, fast | −0.15 mV, 93.8 uA, 0.16 uA |
| same, slow_cold | −0.05 mV, 92.8 uA, 0.10 uA |

The current counts the 10 uA through MP0, which came from vdda before, and leaves out the mirror's 10 uA copy, so it is about 11 uA lower than the 104 uA of the vdda cell. The disabled current is the charging of the clock inputs' gates: the operating point of the disabled cell draws 91 pA from vdrv. The trip is still measured from 0.3 V × 1.004.

## Gate voltages

A hand deck, not kept in the project, takes the device list from scripts/overstress.py and records every transistor's largest |VGS| and |VGD| and every node's range. It feeds vdrv at 3.2 V through 10 Ω and 1 nF, puts 1.40 V on inp with a dip to 0.82 V for 10 ns every 200 ns (1 ns edges), and runs az, strobe and test as the comparator bench does. The enabled case raises en while test is low and adds the bench's 0.3 V step.

| case | largest gate voltage | device |
|---|---|---|
| fast (ff, vdd 3.6 V, −20 °C), disabled | 3.235 V | MSTPB |
| ss, vdd 3.6 V, −20 °C, disabled | 3.245 V | MTBN |
| fast, enabled | 3.292 V | MBBP |
| ss, vdd 3.6 V, −20 °C, enabled | 3.315 V | MSQPC (MSNPB 3.306 V) |

While disabled, the input dips keep every analog node inside the rails by 0.16 V (dp at −0.15 V is the worst). xp moves from 1.04 to 1.79 V through the reset switch, and the tail stays within 0.03 V of ground. vdrv's source current averages +0.08 uA, but it swings to −30 uA for about a nanosecond at each edge of the input dip. That charge comes back through MRP's gate and azt, and the decoupling absorbs it.

## Failures met

- A 1/0.6 um tail pull-down let the input dips pull the tail to −0.05 V, which put 3.25 V on MHT. MHT is 2 um wide for that reason, and the tail now stays within 0.03 V of ground.
- An AOI gate that pulled azn low while disabled left its stack node between two switching inputs, and az and test edges took it to −0.28 V. Keepers that held such nodes at vdrv made things worse. An NMOS stack node above vdrv−Vth is never pulled back, so each rising edge ratchets it upward, and one reached 3.54 V with its gate at ground. The gate is now the original NAND3 with en at the bottom, followed by NAND(azn, en).
- A NOR that formed en AND NOT test had its PMOS stack node parked near ground. The enable edge and the test edges kicked it to −0.88 V at ss, putting 3.86 V on MTBP. A NAND with an inverter behind it moved the overshoot to the inverter's output (3.34 V). The strobe gate is back to the NAND3.
- When the latch resets, sa falls quickly and its cross-coupled devices kick sb to −0.105 V, which put 3.304 V on MBBP at fast. The strobe gate's pull-ups (MSTPA, MSTPB, MSTPC) are now 1 um instead of 2 um, so stbn resets the latch more slowly. An even weaker 1/1 um pull-up let the test pixel's strobe edge lift stbn to 3.30 V.
- The rising san kicked sap 0.10 V above vdrv (MSNNA 3.30 V). MSNPA is 6 um, like MSQPA, and its load holds sap at 3.29 V or below.

## Remaining

At ss, vdd 3.6 V, −20 °C with the cell enabled, two devices of the output latch are still over the rating. MSQPC reaches 3.315 V because the enable edge kicks sqm2 to −0.12 V while qn is high. MSNPB reaches 3.306 V because q undershoots to −0.25 V when qn falls, while snm sits near vdrv. If en rises while test is high, MSQPC reaches 3.309 V at ss, and MSNPB 3.299 V at fast. The latch's internal nodes qa and qb and the stack node snm leave the rails by up to 0.66 V and 0.45 V while enabled, as in the vdda cell. Those excursions come from the cell's own edges, not from the input swing, and no oxide sees them. Until the first strobe after power-up, the strobe gate's stack nodes rest at ground, and test edges take them to −0.78 V at ss. Once a strobe has run they stay above 0.74 V.

The offset spread was run at typ only. The calibration bench and the chain were not run, because they still instantiate the vdda interface.
