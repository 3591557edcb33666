# Operating point of the whole column

The operating point of the whole column did not converge after six minutes, with the level
shifters, the latches and the comparators all bistable. The column and read benches ramp both
supplies from zero over 10 ns and start the first cycle at 100 ns, so the mirror gate lines and the
VCLAMP capacitor have settled. The write bench does the same.
