Yersub steady state at 10 uA into 100 pF

.include benches/lib/steady.sp
