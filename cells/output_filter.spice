* two RC sections per side; differential capacitors set the signal poles, small ones to VSS hold the common mode
.subckt output_filter INP INN MIDP MIDN OUTP OUTN VSS
Xr1p INP MIDP VSS ${r1}
Xr1n INN MIDN VSS ${r1}
Xr2p MIDP OUTP VSS ${r2}
Xr2n MIDN OUTN VSS ${r2}

* first section
Xc1p MIDP VSS ${c1}
Xc1n MIDN VSS ${c1}
Xc1dp MIDP MIDN ${c1d}
Xc1dn MIDN MIDP ${c1d}

* second section
Xc2p OUTP VSS ${c2}
Xc2n OUTN VSS ${c2}
Xc2dp OUTP OUTN ${c2d}
Xc2dn OUTN OUTP ${c2d}
.ends output_filter
