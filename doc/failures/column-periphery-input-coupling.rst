Column periphery coupling onto the latch inputs
===============================================

A capacitance-only extraction of the periphery alone (signoff extract on a configuration that holds
only the periphery's devices) gave 1.48 fF between INP and INN. INP's Metal4 ran 8 um at 0.58 um from
INN's Metal4 between the input reset and the input pair, and beside the Metal2 that takes SAE down to
the tail.

INP now runs on Metal4 over the VGND track at x = 4.5 um, which brings INP to INN down to 1.05 fF. DN now
leaves the right edge of the resets 0.9 um from the SAE drop instead of 0.6 um, which brings DN to SAE
from 0.24 fF to 0.23 fF. Three couplings are not fixed, and the split bench on the extracted column has
to show that they are harmless. INP passes under the lower plate, so it sees 0.61 fF to RBLB against
0.005 fF from INN to RBL. SAE couples 0.22 fF into INP and 0.12 fF into INN, and 0.23 fF into DN against
0.10 fF into DP. A second SAE drop on the DP side raised both DN and DP (0.42 and 0.21 fF) and was
taken out.
