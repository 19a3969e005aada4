r2 out 0 ${resistance}
