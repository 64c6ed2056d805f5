Replica amplifier output clamped at the pair's source
=====================================================

The first replica amplifier was a pair of five-transistor OTAs (NMOS and PMOS inputs, resistor
tails) driving vbn directly. In a DC sweep of vcntl at tt, rep stopped following vcntl above about
0.3 V and sat at 0.32 V while vbn stayed near 0.195 V. The NMOS pair's output can't fall below its
common source (vcntl less one Vgs), and the down source needs vbn near 0.19 V, so the output
clamped there. The fix was to keep only the NMOS pair and feed a PMOS gain stage into an NMOS diode
that makes vbn, so vbn is always a valid bias whatever vcntl is.
