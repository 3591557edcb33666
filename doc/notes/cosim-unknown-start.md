# Co-simulation stalled on unknown flops

The first co-simulated column bench never left its first time step. column_control has no reset,
so Icarus starts every flop unknown, and the unknown values kept the d_cosim exchange busy at time
zero. The co-simulation wrapper now starts every flop idle, as the power-up requirement allows. The
power-up behaviour with flops in a write state is a separate case (design review, enable registers
at power-up).
