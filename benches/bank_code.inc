* Tuning bank codes, chosen by the trim bench at tt
.param code3=0 code2=1 code1=0 code0=0
.param code3_783=1 code2_783=0 code1_783=1 code0_783=0
.param code3_915=0 code2_915=0 code1_915=1 code0_915=0
