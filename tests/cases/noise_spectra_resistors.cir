r1 a 0 1meg
r2 b 0 3meg
