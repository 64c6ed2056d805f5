Benches lost the model while .spiceinit was rewritten
=====================================================

The pfdcp bench at ss in the corner crossing runs stopped twice before its first seed, each time
with "Unknown model type bsimcmg_va" in one of its nominal decks, and ran at the third attempt
(``build/crossings/pfdcp-ss``, working tree of 21 December 2026). The bench starts three nominal
decks at once in one folder, and every deck wrote .spiceinit, which loads the BSIM-CMG OSDI model,
before it started ngspice. An ngspice that opened the file while another thread had just truncated
it loaded no model. The decode and mismatch benches run several decks in one folder in the same way.

shudlx.spice now writes the file under a name of its own and renames it into place, so that every
ngspice reads either the old file or the new one, which are the same.
