* The output wire's leakage
Rleak out 0 100meg
