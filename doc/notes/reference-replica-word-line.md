# Replica word line for the reference column

The replica access devices of the reference column sat with their gates at VDDH, so the replica bit
lines never saw a word-line edge while the data bit line did. With an 8 kohm cell against the
8 kohm reference, the data sense node ended 12.9 mV above the reference node at the tap, which
put every threshold 8 to 16 percent low and the trim crossings at codes 11 to 16 at tt. Swapping
the two legs between the two lines swapped the sign of the error, so it came from the lines and
not from the legs or the comparators.

The replica access devices now take their gate from the strobe's replica word line, which rises
from wl_go through a word-line driver and a load of sixteen access gates. The same comparison
then ends 0.8 mV apart (hand run of the sense bench circuit at tt, no comparators, schematic).
The remaining sensitivity is to the delay between the replica and the real word line: three
buffer delays (about 0.2 ns) more on the real word line gave 5.3 mV, and holding the bit lines
about 0.5 ns longer after the replica word line is up brought that to 2.4 mV.
