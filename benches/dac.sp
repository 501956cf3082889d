Frequency DAC: OTA tail current and Gm at all 32 codes
.include ../cells/bias_tree.spice

vsup vdd 0 {vdd}
iref vdd iref 5n

xbias iref vnref vcasn vcasp vbuf kick vdd 0 bias_tree
xfdac vnref vcasn vcasp kick f4 f3 f2 f1 f0 vtail vbn vdd 0 fdac

.include dac_codes.inc
