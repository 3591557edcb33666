# Channel charge of the read current source at IREN edges

IR is switched at the cascode gate, so the 96 um2 source device sits at zero drain current and zero
source-drain voltage while idle. When IREN rises, the device goes from triode to saturation and its
channel charge changes by about 50 fC a leg. With two legs in the bench, VBP fell by 43 mV at tt, which
raised IR by about a third at the start of the development, and the drain side of the same charge
reached the sense node and VPRE.

Each leg now carries a MIM capacitor (CCOMP, 5.8 um square) from IREN to VBP that returns the gate-side
charge at both edges. At release VBP is within 1.8 mV of its idle level at tt and sf, 2.7 mV at fs,
4.6 mV at slow and 9.0 mV at fast, because the source charge scales with overdrive and the
compensation with VDD. The drain-side charge is not compensated. It raises VPRE by 35 to 90 mV while
the nodes are held, and VPRE returns within 2.5 to 12.4 mV of its level before the next read (bench leg,
schematic, five corners).
