vsource in 0 pulse(0 1 5n 1n 1n 49n 100n)
rseries in out 1k
cload out 0 1p
