Deck that reaches outside the project
.include ../../../../outside.inc
vin in 0 1
