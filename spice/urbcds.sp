* urbcds: the column CDS channel

.subckt urbcds pix out fr fi cl shr sh strobe az vcl vref vcal iref code4 code3 code2 code1 code0 test en cmp rst_n vdda vdrv vddd vssa
xbias iref vbnc vbp ibuf icomp vdda vssa bias
xsfn pix lpf_in iref vbnc vdda vssa sfn
xcore lpf_in lpf_out cl_in cl_out fr fi cl code4 code3 code2 code1 code0 vcl vdrv vddd vssa core
xsfp lpf_out cl_in vbp byp vdda vssa sfp
xsh cl_out hold shr sh vcl vdrv vssa sh
xbuf hold out out ibuf vdda vssa fcbuf

* the follower's bias filter is bypassed, and its bias line driven by start-up copies, while the logic's reset is held
xlsbyp rst_n byp byp_b vdrv vddd vssa lvlshift
xbiasstart iref vbp byp vdda vssa biasstart

* calibration comparator on the drive rail, its reference on a line of its own that carries no clamp current
xlstest test test_hv test_hvb vdrv vddd vssa lvlshift
xlsen en en_hv en_hvb vdrv vddd vssa lvlshift
xcomp out vref vcal strobe az test_hv en_hv cmp icomp vdrv vddd vssa comp
.ends urbcds
