# DAC ratio rows failed on the tail-current ratio

The first dac_ratio rows compared the tail-current ratio I(k)/I(16) with the trim table. The table holds f0 ratios, and f0 does not follow the tail current exactly (doc/notes/model-kb-against-tail-current.md), so the current ratio of code 31 sat 2.9 % above the table on average and that of code 0 2.8 % below it. signoff's 3sigma statistic is taken about the mean, so the mean counts, and dac_ratio_k31_mismatch read 3.82 % against 1.5 % (`signoff sim signoff/channel.toml dac --corner typical`, 20 samples).

The dac deck now also places an ota_bd on the DAC's bias lines (vtail, vbn, vcasp, vcasn) and measures its Gm at every code. At fixed capacitance f0 follows Gm, so the Gm ratio compares with the table directly. The same run gives -1.17 to 1.05 % for code 0 and -0.70 to 0.72 % for code 31. The tail-current file still feeds the step rows.
