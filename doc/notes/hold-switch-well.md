# Hold switch's PMOS well at power-up

## Seen
The power-up bench with vdda first (make powerup) recorded 0.69 V of forward bias at fast and 0.63 V at slow on the hold switch's PMOS (xsh.xmp1). Its well sat on vdrv, which was still at 0 V while the clamp and hold nodes came up with vdda, vcl and the buffer.

## Fix
The PMOS has its own well on its input, as the trim switches' PMOS have theirs on the follower side. Its gate still swings to vdrv, which against a source near 1.4 V keeps it off. The power-up runs then recorded at most 0.46 V of forward bias on any transistor, at fast with vdda first.
