* Tuning bank codes, chosen by the trim bench at tt
.param code3=1 code2=0 code1=1 code0=0
.param code3_783=1 code2_783=1 code1_783=0 code0_783=1
.param code3_915=0 code2_915=0 code1_915=1 code0_915=1
