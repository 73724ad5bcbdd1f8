# Follower noise from the bias line

## Seen
The first noise estimate at slow gave 318 uV against the specification's 300 uV. Its largest entry, the PMOS follower, was 238 uV input-referred. The noise across Ccl was flat at about 19 nV/rtHz up to 10 MHz, far above what the follower and its source device give.

## Cause
The follower's 300 uA source mirrors a 20 uA diode at fifteen times its width, so the diode's noise reaches the output fifteen times over in power. Its bias line had only 0.6 pF of decoupling, so the noise ran up to tens of MHz, where the double sampling does not cancel it.

## Fix
The source device's gate is fed through a 70 kOhm rhigh resistor with 6 pF to VDDA inside the follower's cell. This puts the bias noise below 0.4 MHz, where the two samples cancel it. The follower entry fell to 124 uV and the total to 249 uV (noise command at slow, code 16). The capacitor is large compared with the source device's gate-drain capacitance, so the follower's output swing moves the filtered gate by little. A first try with 200 kOhm and 2 pF met the noise too, but was replaced before it was measured in the chain, for that coupling.
