# Comparator tail between strobes

The StrongARM's tail node floated at about 0.65 V between strobes, so each input device sat near
threshold with its source at the tail. The data node drives the input devices of all four
comparators, while a reference node drives one input device and three dummy gate loads whose source
and drain are at ground. The data node therefore carried 0.4 fF more gate capacitance, and it was
coupled to four tail nodes that drifted by about 10 mV during development, each by its own amount,
where a reference node saw one. With the 130 mV step of every sense node at release, this moved t1
and t2 by about +1.5 percent, t0 by -0.5 percent and t3 by about +7 percent. An NMOS 0.5 um wide now
holds the tail at ground while the strobe is low. Every input and dummy device then has the same
terminal levels, and the five sense-node capacitances agree to 0.01 fF.

Near a threshold the comparator needs 1.6 ns after the strobe to resolve 1 mV, and about 0.3 ns more
for each factor of ten below that, because the sampled gates follow the tail up through their 3.5 fF
hold capacitors and the input pair runs in weak inversion. A read 1.4 ns after the strobe, as the
offset and trim benches made, saw the latch's start-up state for every input below about 1 mV. The
benches now read the comparators at 11.9 ns, just before their 10 ns sense window would close, and
reject a read whose outputs have not settled. The decision time itself is still a risk for the
access row.
