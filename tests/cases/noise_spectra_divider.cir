vtest in 0 dc 0 ac 1
r1 in a 1k
r2 a 0 3k
e1 out 0 a 0 10
