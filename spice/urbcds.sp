* urbcds: the column CDS channel

.subckt urbcds pix out fr fi cl shr sh strobe az vcl vcal iref code4 code3 code2 code1 code0 test en cmp vdda vddd vssa
xbias iref vbnc vbp ibuf icomp vdda vssa bias
xsfn pix lpf_in iref vbnc vdda vssa sfn
xcore lpf_in lpf_out cl_in cl_out fr fi cl code4 code3 code2 code1 code0 vcl vdda vddd vssa core
xsfp lpf_out cl_in vbp vdda vssa sfp
xsh cl_out hold shr sh vcl vdda vssa sh
xbuf hold out out ibuf vdda vssa fcbuf

* calibration comparator, its enables from the logic supply
xlstest test test_hv test_hvb vdda vddd vssa lvlshift
xlsen en en_hv en_hvb vdda vddd vssa lvlshift
xcomp out vcl vcal strobe az test_hv en_hv cmp icomp vdda vddd vssa comp
.ends urbcds
