# Word-line edge after the bit-line release

With the bit-line precharge released as soon as the replica word line passed VDD plus a threshold,
the rest of the word line's edge lifted the data bit line through the access device after the
release, while the replica lines, whose access devices are always on, saw no edge. An 8 kohm
data cell then developed 43 to 58 mV above the 8 kohm reference node at the tap (bench sense read,
tt). A further strobe stage now holds the bit lines for about 0.3 ns after the replica word line
is up, and the column switch and isolation gate resistors were shortened (10 um and 20 um of rppd)
so that their edges end inside the precharge at the slow corner.
