* n-well junctions of the trim's bypass PMOS, which the core's extraction leaves out
* areas and perimeters are the merged nwell (31/0) shapes around each bypass PMOS in the core's GDS, read with KLayout

.subckt core_wells lpf_in t1 t2 t3 t4 vssa
xwell0 lpf_in vssa ddnwpsub ab=325.63p pb=82.64u abus=325.63 pbs=82.64
xwell1 t1 vssa ddnwpsub ab=176.38p pb=54.48u abus=176.38 pbs=54.48
xwell2 t2 vssa ddnwpsub ab=101.76p pb=40.40u abus=101.76 pbs=40.40
xwell3 t3 vssa ddnwpsub ab=64.45p pb=33.36u abus=64.45 pbs=33.36
xwell4 t4 vssa ddnwpsub ab=45.79p pb=29.84u abus=45.79 pbs=29.84
.ends core_wells
