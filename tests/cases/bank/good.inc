* Tuning bank code, chosen by the trim bench at tt
.param code3=1 code2=0 code1=1 code0=0
