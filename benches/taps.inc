* ==========================================================================
* taps.inc   Tap ratio of the test detector, as spice/lna_det.spice draws it
* ==========================================================================

* Each tap presents ncells unit cells to the detector. The input tap takes all
* of them from PAD, the output tap ncs from RFOUT and the rest to VSS, so the
* same power reads ktap lower at the output tap. tests/test_taps.py holds these
* counts to the netlist and to lna/model.py.
.param ncells  = 11
.param ncs     = 3
.param ktap    = {20*log10(ncells/ncs)}
