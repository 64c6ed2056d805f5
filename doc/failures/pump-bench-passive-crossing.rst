Pump deck refused at the passive crossings
==========================================

The passive crossings run the pump deck at ss with rscale 0.8 and at ff with rscale 1.2
(``signoff sim signoff/shudlx.toml pump --corner ss --at rscale=0.8 --at cscale=0.9``). signoff
stopped both runs at once with "the deck of bench pump never uses {rscale}, which this row or its
corners set", and no figure was written. signoff looks for the parameter in the deck's own text, and
the pump deck names {cscale} (for the loop capacitor in its charge figures) but leaves {rscale} to
the pump and the PTAT bias inside their subcircuits. The resistors of the pump do follow rscale, so
the deck needs a line of its own that reads {rscale}, for example a source at {rscale} whose
voltage it prints beside the other figures, before these two crossings can run.
