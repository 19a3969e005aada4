v1 in 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 in out 1k
c1 out 0 1p
