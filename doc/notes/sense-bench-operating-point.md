# Operating point of the sense benches at sf

At sf the operating point of the sense bench fails in Newton, in gmin stepping and in source
stepping, and ngspice's own transient fallback stops with 'timestep too small'. The trim and offset
benches therefore set `optran 0 1 1 1n 2u 100n`, a 2 us transient with the supplies ramped over
100 ns, which finds it. A 600 ns transient left the bias at the slow corner still starting
(VBN at 0.10 V, VPRE at 0.03 V), and the strobe never fired. `reset`, which every read of a sweep runs, drops that
setting, and the fallback it then takes left every read at sf without a strobe (LD never rose in 64
reads), so the benches set it again after each reset. At the other corners Newton with one gmin
step finds the point in about 6 CPU s.
