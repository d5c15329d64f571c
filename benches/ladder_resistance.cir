* Extracted folded segment, 1 V on T0, T16 and the substrate at 0 V
.lib cornerRES.lib res_typ
.include ladder_folded16.spice
.temp 27

Vdrive T0 0 DC 1
Xsegment T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 0 0 ladder_folded16
.end
