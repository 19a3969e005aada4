r1 in out 1k
.include sub/lower.inc
