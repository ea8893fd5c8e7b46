* Tuning bank code, chosen by the trim bench at tt
.param code3=0 code2=1 code1=1 code0=0
