Frequency DAC on channel 12's reference line of the bank: OTA tail current and Gm at all 32 codes
.include ../cells/bias_tree.spice
.include ../cells/bank_ref.spice

vsup vdd 0 {vdd}
iref vdd iref 5n

* the other channels' kicks released, as after power-up
xbias iref vnref vcasn vcasp vbuf kick vdd 0 bias_tree
xref vbuf vcasp vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd kick
+ vnref1 vnref2 vnref3 vnref4 vnref5 vnref6 vnref7 vnref8 vnref9 vnref10 vnref11 vnref12 vdd 0 bank_ref
xfdac vnref12 vcasn vcasp kick f4 f3 f2 f1 f0 vtail vbn vdd 0 fdac

.include dac_codes.inc
