* Lumped analog pad for the benches that sign-off runs as decks
* sign-off takes every subcircuit that a deck instantiates for a cell of the library, so its decks
* cannot use the kit's sg13g2_IOPadAnalog netlist; this model stands in for it there. It was fitted
* to that netlist at tt, and tests/test_pad_model.py compares the two in AC and DC.
*
* CDIRECT with RSHARE and CSHARE: the kit pad's 256 fF at 10 MHz falling to 152 fF at 10 GHz
* DLOW, DHIGH: the clamps to IOVSS and IOVDD, fitted from 0.4 V to 1 V beyond each rail
.subckt pad_lumped PAD IOVDD IOVSS
CDIRECT PAD IOVSS 148f
RSHARE PAD SHARE 1.14k
CSHARE SHARE IOVSS 110f
DLOW IOVSS PAD clamp_low
DHIGH PAD IOVDD clamp_high
.model clamp_low D(IS=1.26e-11 N=1.3 RS=80)
.model clamp_high D(IS=2.0e-8 N=2.15 RS=26)
.ends pad_lumped
