# Model f0 off by 3 % at the ends of the DAC with one kb

The first form of the model took kb from the ota deck at its own 7.5 nA tail and scaled Gm with the DAC's tail current alone. At typical on the extracted core that put code 0 at 597.7 Hz against the channel's 616.8 Hz (-3.1 %) and code 31 at 1398.5 Hz against 1360.5 Hz (+2.8 %), past the 3 % of model_f0, while code 16 agreed within 0.3 %.

The cause is moderate inversion. The input devices run at an inversion level where gm/Id falls as the current rises, so kb is 0.186 at 4.83 nA, 0.1808 at 7.50 nA and 0.1754 at 11.30 nA (ota deck, typical). f0 therefore spans 2.21 over the codes while the tail current spans 2.34.

The model bench now runs the ota deck at the tail currents of codes 0, 16 and 31 from the dac deck and interpolates kb in log current between them (`biquad.bulk_factor_at`). The largest error is then 0.33 % over the five corners (`signoff sim signoff/channel.toml model --corner C`).
