# Flow timing of the falling-edge code

## Seen
With the trim code moved to flops on the falling clock edge, the stock flow's setup slack was -0.765 ns in the CI run of commit 3bbe702. The constraints gave every input and output port 25 of the timed 50 ns against the rising edge, so the comparator's result and the reset reached the falling-edge flops at the same instant as that edge, and the code outputs launched there had nothing left.

## Fix
The constraints follow the pixel's timing: the comparator's result is latched by the strobe at 60 of 200 ns (15 of the timed 50 ns), the reset is released a quarter pixel after a rising edge (12.5 ns), and the code's ports keep 10 ns, since the level shifters and bypass gates settle within 11 ns of the 100 ns half pixel. The calibration bench releases reset 50 ns after the supply ramp to match, where it had been released on a falling edge. make flow then gave 9.12 ns setup slack and 0.154 ns hold slack.
