Deck that loads models of its own
.lib /nowhere/models.lib tt
vin in 0 1
