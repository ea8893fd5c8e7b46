* Load capacitor
cload out 0 1n
