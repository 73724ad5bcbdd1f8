# Crosstalk in the first chain run

## Seen
The first chain run at typical gave 0.99 mV of crosstalk, a dark pixel after a 0.6 V pixel against a dark after a dark, against the specification's 0.6 mV.

## Cause
Two parts. The bench's vcl rail had 100 Ohm and 100 pF, and the clamp dumps about 2 pC into it when it closes after a 0.6 V pixel, so vcl had not recovered when the clamp opened 98 ns later (0.24 mV at the clamp node). The filter reset left 0.2 mV of the previous signal phase on Cf, because the 10 um reset switch and its small driver did not empty 2 pF within the 8 ns pulse.

## Fix
The bench's vcl and vcal are column-shared reference rails with 10 Ohm and 1 nF of decoupling. The reset switch is 40 um wide and its last driver stage four times stronger. The crosstalk then read 0.26 mV at typical (chain bench, code 16).
