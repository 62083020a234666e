# Step count of a bisection inside a loop

The leakage bench runs the slot bisection of `benches/include/bisect.spice` once for each leakage inside one `foreach` loop. The first version set `bisect_steps = 10` inside the loop, and every threshold came out on a 100 e- grid (2450, 2350, 2250 and 1950 e- at tt, `signoff sim records/leakage.toml leakage --corner tt`, three blocks extracted), with 25 decision slots in the log where 45 were expected. ngspice substitutes the count of a `repeat` when it reads the enclosing loop, not when the `repeat` is reached, so the 5 steps left by the global tune stood. The step count is now set before the loop, and the same run gives 2470.3, 2354.7, 2232.8 and 1989.1 e- on a 3.1 e- grid.
