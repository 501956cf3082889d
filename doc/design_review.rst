Design review of the channel
============================

The plan was reviewed before any circuit was drawn up. Each finding below was worked as a concrete
failing case against the plan and the kit. The table keeps the case, its severity, what was done about it
and the row, bench or test that now covers it. Rows named as ``channel:ROW`` are rows of
``signoff/channel.toml`` (the locked ones come from ``signoff/channel.limits.toml``), and benches are those
of the same file. R27 to R36 came from the review of the bank of twelve channels, and their rows,
``bank:ROW`` and ``bank_thd:ROW``, are the project's own in ``signoff/bank.toml`` and ``signoff/bank_thd.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A frequency DAC built as a sum of binary legs steps 6.7 % from code 15 to code 16 and spans only
       2.01, so code 31 at fast_hot_lowvdd_caphigh sits near 950 Hz.
     - Serious
     - fdac is a multiplying DAC: a fine stage (unit, s, 2s, 4s) feeds a coarse mirror of 1, G, G^2 or G^3
       selected by f4 f3.
     - ``channel:dac_step_max``, ``channel:dac_monotonic`` and their mismatch rows (bench ``dac``),
       ``channel:f0_untrimmed_high`` (bench ``reach``)
   * - R2
     - Summed Q legs cannot give 1, 2/3, 1/2 and 1/3. Legs fitted to three codes give Q = 6 or no code near 2.
     - Serious
     - qdac multiplies two switched factors: q0 drops a 1/3 leg from 2/3 + 1/3, q1 halves the mirror.
     - Bench ``q`` prints Q at all four codes, ``channel:q_low``, ``channel:q_high``, bench ``qratio``
   * - R3
     - Wells and OTA outputs load bp more than lp. With 100 um2 pairs a model that uses the MIM value reads
       f0 4.9 % high.
     - Serious
     - C1 is drawn smaller than C2 by the difference, the tail is set from the total node capacitance, and
       the model is to read Cbp and Clp from a bench of bpf_core.
     - Bench ``core`` prints cbp_pf and clp_pf; ``channel:f0_untrimmed_low``, ``channel:f0_untrimmed_high``;
       ``channel:model_f0`` is pending until the model bench exists
   * - R4
     - Fold sinks of 2 um2 put 286 uVrms of flicker noise at the input, 320 uVrms in all.
     - Serious
     - Fold sinks of 30 um2, mirrors of about 30 um2, input pairs of 10 um2 or more.
     - ``channel:noise`` (bench ``noise``)
   * - R5
     - An uncascoded NMOS mirror in qdac runs 11.5 % high at fast_hot, so Q code 3 gives 2.69.
     - Serious
     - Every ratio mirror in qdac and the diodes for vtail and vtailq are cascoded.
     - ``channel:q_high`` at fast_hot and fast_hot_lowvdd_caphigh, bench ``qratio``
   * - R6
     - BSIM's source-to-bulk diode carries only the base current of the parasitic vertical PNP, so the
       substrate loss and the start-up theft are missing from a plain simulation.
     - Serious
     - The startup and junction benches attach the kit's pnp_05v5 at each input device from the bench,
       emitter on the pair's source, base on the well, area scaled to the source diffusion.
     - ``channel:startup``, ``junction:junction_leak``, ``tests/test_channel_bench.py``
   * - R7
     - The locked corners reach 70 C only at ff, which has the most reverse bias. sf at 70 C is the worst.
     - Serious
     - ``signoff/junction.toml`` runs the junction bench at tt, ss, sf, ff and fs at 70 C and both supply
       ends, with its own row.
     - ``junction:junction_leak``
   * - R8
     - Devices placed with m share one mismatch draw, so a DAC leg of 8 x 100 um2 shows a ratio sigma of
       1.26 % instead of 0.45 %.
     - Serious
     - Every kit device with m above 1 carries the same mult. Legs that must mismatch on their own are
       separate instances.
     - ``channel:f0_trimmed_mismatch``, ``channel:dac_step_max_mismatch``,
       ``channel:dac_monotonic_mismatch``
   * - R9
     - Integrator excess phase raises Q by up to 14 % at Q = 3 and counts against the low Q code.
     - Minor
     - Charged against q_low together with the bp and lp skew.
     - ``channel:q_low``
   * - R10
     - OTA3's loop gain crosses 0 dB twice. The rising crossing reads -90 degrees and would fail a good loop.
     - Minor
     - The bench takes the falling crossing, adds ota_bd in unity feedback on Cbp at codes 0 and 31, and
       prints the smaller margin.
     - ``channel:stability`` (bench ``stability``), the crossing tests in ``tests/test_measure.py``
   * - R11
     - Current and noise budgets were about 20 % low (kb near 0.22, OTA3's full fold current, two output
       branches in each DAC).
     - Minor
     - Budgets redone: 107 nA and 145 uVrms thermal at typical.
     - ``channel:power``, ``channel:noise``
   * - S1
     - At 70 C and Q code 3 mismatch could leave lp latched at 0 V after power-up while the output still
       settles, because the PNP takes OTA4's whole tail.
     - Serious
     - The startup bench runs at Q code 3 with the PNPs attached and reports where bp and lp settle. Own rows
       hold both within 100 mV of the common mode, and lp across 20 mismatch samples at each 70 C corner.
       No latch was seen (lp within 38 mV of vcm in every sample), so no clamp was added.
     - ``channel:startup_lp``, ``channel:startup_bp``, ``channel:startup_lp_mismatch``
   * - S2
     - Once the core is extracted, PNPs named by the schematic's inner nodes would land on new floating
       nodes, and the startup and junction benches would pass without them.
     - Serious
     - The benches place each PNP from the simulated netlist itself and stop with an error when an input
       device's source node is not found there.
     - ``tests/test_channel_bench.py`` (hierarchical and flat core, missing device, swapped terminals, source
       on a port, missing area), and ``channel:startup`` with ``junction:junction_leak`` on the extracted core
   * - R12
     - Once the core is extracted, a core deck with its own 0.15 pF of wiring on bp and lp counts that wiring
       twice, so a model reading Cbp and Clp from it puts f0 3 to 4 % low before any other error.
     - Serious
     - ``cells/wire_loads.spice`` holds only the wiring outside the core, and ``benches/core.sp`` instantiates
       it beside bpf_core as ``bpf_channel`` does, with the follower as bp's next stage.
     - ``channel:core_deck_cbp`` and ``channel:core_deck_clp`` (bench ``nodes``: Cbp and Clp of the core deck
       against the channel's at code 16, within 1 %), and ``channel:model_f0`` once the model bench exists
   * - R13
     - A flat extracted core has no ota_bd instances, so a bench that finds the input pair through them stops,
       and one that kept the dotted names would hang its PNPs on new floating nodes.
     - Serious
     - On a flat core the benches take each PMOS whose bulk is in, vcm, bp or lp, use the terminal that the
       two devices of a pair share as the emitter node and its area, check the wells against the schematic's,
       and stop on any mismatch.
     - ``tests/test_channel_bench.py`` (flat-netlist cases), ``channel:startup``, ``channel:startup_lp``,
       ``channel:startup_bp`` and ``channel:startup_lp_mismatch`` on the extracted core
   * - R14
     - The planted fault that draws the 4s leg with five s cells moves the step across each coarse boundary
       from about 2.9 % to 0.5 %, which a row on the largest predicted step never sees.
     - Serious
     - The model bench prints its predicted coarse-boundary step, held by its own row to 1.5 to 4.5 %.
     - ``channel:model_boundary_step_min`` and ``channel:model_boundary_step_max`` (2.04 to 3.54 % clean in
       ``signoff run signoff/channel.toml``), and the fault ``tests/faults/fdac_4s_leg_five_cells.patch``,
       which takes the smallest step to between -0.36 % (fast_hot) and 1.28 % in the same run
   * - R15
     - A budget taken at typical with no mismatch would leave out its largest term, because the trim picks a
       code near 16 there and the ratio error at the chosen code reads near zero.
     - Minor
     - The dac deck's 20 samples give the ratio error of codes 0 and 31 against code 16, held to a 3-sigma
       row of 1.5 %, and the budget sums the allocations that rows check. The ratio is that of the Gm of an
       OTA on the DAC's bias lines, so that it compares with the table's f0 ratios without the 3 % by which
       moderate inversion bends f0 away from the tail current.
     - ``channel:dac_ratio_k00_mismatch`` and ``channel:dac_ratio_k31_mismatch``, and ``channel:model_budget``,
       whose mismatch term is read from those rows' limit
   * - R16
     - Once the bias legs run near 1 nA, every bias node charges from its leg's share of the kick and then at
       its own current. cref in fdac holds about 7,000 um2 of gate and would put start-up at ss, 70 C,
       1.62 V near 14 ms.
     - Serious
     - cref and qdac's cell gate qin (about 3,400 um2) each have a long PMOS on the kick node, which is now a
       port of bias_tree. The 45-cell reference released the kick at 0.12 ms, before the ramp had ended, so
       the kick capacitor grew to 1.8 pF (doc/notes/startup-kick-held-through-the-ramp.md). vtail needs none,
       because its own diode pulls it up with the supply and the kicked coarse legs pull it down. The vcasn
       diode shrank to 625 um2 with its current.
     - ``channel:startup`` at every corner (1.03 to 1.40 ms), and ``make crossings`` at ss, 70 C, 1.62 V
       (``ss_hot_low``) and the other nine crossings (doc/crossings.md)
   * - R17
     - A quarter copy of a W=2 L=8 tail by length is W=2 L=32, and no bin of nfet_01v8 or pfet_01v8 reaches
       past L=20, so ngspice finds no model.
     - Serious
     - The tail is five W=4 L=20 units, and every copy of it in fdac and qdac is a whole number of the same
       unit: two (0.40 of the tail) for qdac's input copy and vtailq diode, whose match sets Q, and one (0.20)
       for the vtail diode and the sink copies, whose mismatch is common to the OTAs they bias. No device is
       longer than L=20. The sink copies' NMOS diodes (W=1.64 L=20) were trimmed by simulation and set the
       fold sinks at 0.75 to 0.78 of the tail over the five corners.
     - The block decks ``bias`` (sink_ratio, sinkq_ratio), ``dac`` and ``qratio`` at every corner, and
       ``channel:power`` with ``channel:power_every_corner``
   * - R18
     - Q at Q code 3 spread from 2.73 to 3.20 over 30 mismatch samples at typical, because each Gm follows a
       16 um2 tail and OTA3's tail also passes qdac's two PMOS copies. No row saw it.
     - Serious
     - Tails of 400 um2, qdac's copies of 160 um2, and Q at code 3 centred 3 % higher by a shorter vtailq
       diode. The mirror loads now give the largest share of what is left
       (doc/notes/q-spread-across-mismatch.md).
     - ``channel:q_high_mismatch`` and ``channel:q_low_mismatch`` at typical and slow_cold (20 samples each)
   * - R19
     - netgen merges parallel devices but not series ones, so a leg drawn as separate cells has more devices
       and inner nets than a schematic whose copies share their inner nodes, and fails LVS.
     - Serious
     - Each cell drawn apart is its own instance with its own inner nodes: the unit and s cells of fdac, the
       diode and leg cells of qdac, and the reference and leg cells of bias_tree. The coarse fingers of fdac
       share one strapped mid node per leg, so they are parallel devices and stay one instance with m = mult.
     - ``lvs`` in ``signoff/fdac.toml``, ``signoff/qdac.toml`` and ``signoff/bias_tree.toml``, and the bias,
       qratio and dac decks there and in ``signoff/channel.toml``
   * - R20
     - Once fdac is drawn, a fault patch that edits only cells/fdac.spice changes nothing that is simulated.
     - Serious
     - Each patch edits layout/fdac.py and cells/fdac.spice together, and its [[fault]] entry rebuilds the
       layout (``make -B layout``), so LVS still matches and the extraction carries the slip.
     - The two circuit [[fault]] entries of ``signoff/channel.toml`` on the extracted fdac
       (``channel:dac_monotonic`` and ``channel:model_boundary_step_min``), and a layout fault of its own,
       a dummy finger wired into leg 0, which ``lvs`` in ``signoff/fdac.toml`` catches
   * - R21
     - The buffer deck reads its current source by instance name, which a flat extraction renames.
     - Minor
     - The buffer deck puts sf_buf on its own supply source and reads the current there.
     - ``sf_buf:out_dc_level`` (bench ``buffer`` on the extracted sf_buf, ``signoff/sf_buf.toml``), which
       also prints ibuf_na
   * - R22
     - The branch cut-off of a bulk-driven OTA with sinks at 0.75 of the tail sits near 163 mV on the well
       at typical and 150 mV at slow_cold, not 210 mV.
     - Minor
     - The plan's linear range was corrected. Normal operation peaks near 76 mV on bp.
     - ``channel:thd`` at every corner, and the overload record in doc/records.md (``make overload``)
   * - R23
     - The current budget's parts added up to more than its total.
     - Minor
     - The power bench prints each block's supply current beside the total, so the split is measured.
     - ``channel:power``, ``channel:power_stretch`` and ``channel:power_every_corner`` (bench ``power``)
   * - R24
     - At 1 nA instead of 2.5 nA the vcasp leg would lift vcasp about 73 mV at 70 C and take it off every
       tail's VSD.
     - Minor
     - The vcasp leg's PMOS diode and NMOS level shift were resized with the leg (11 cells, 1.22 nA), so
       vcasp stays within 1 mV of its old value at every corner.
     - Bench ``bias`` (vcasp_v, vcasn_v, vsd_tail_mv) at every corner and the crossings, and ``channel:q_high``
   * - R25
     - The stability deck's replica of OTA3 would take its sinks from vbn and so run four times the real
       branch current.
     - Minor
     - The replica takes vbnq.
     - ``channel:stability`` (bench ``stability``)
   * - R26
     - Coarse legs drawn from 16, 20, 25 and 31 equal fingers give 1.240 for the last ratio, which takes half
       a point off the step at code 23 to 24.
     - Minor
     - The counts (16, 20, 25 and 31 fingers of W=2.415) and widths are in cells/fdac.spice. With them the
       model bench put the smallest boundary step at 1.84 % (fast_hot), so the s cells were widened from
       W=7.69 to W=7.9, which brought it to 2.38 % (doc/notes/fdac-coarse-finger-counts.md).
     - ``channel:model_boundary_step_min`` and ``channel:model_boundary_step_max`` on the extracted fdac
   * - R27
     - One kick node cannot start twelve slices. Thirty-seven W=1 L=10 kick gates against one 1.8 pF
       capacitor leave it near 0.47 V at ss, 0 C, 1.62 V, and cref then charges from its own sub-nanoamp copy
       (about 22 ms in channel 6, 170 ms in channel 1).
     - Serious
     - Every slice has its own kick, the drawn block slice_kick (a copy of the buffer diode charging a
       32 x 32 um MIM), and its node also kicks the slice's diode in bank_ref. The start-up bench prints each
       kick node at the end of the ramp.
     - ``bank:bank_startup`` and ``bank:bank_startup_offset`` at five corners (bench ``startup``, which prints
       kick_v of every channel), ``slice_kick:kick_held_low`` on the extracted block
   * - R28
     - The current scales assumed that the half strap leaves 0.535 of the capacitance and that kb holds
       from 7.7 to 23 nA, which would put channel 12 near 0.86 of its centre.
     - Serious
     - bank_ref's leg units and cell counts were set by simulation of the bank at typical
       (doc/notes/core-half-strap.md: the half strap leaves 0.511). Channel 1 keeps fewer cells than its centre
       asks for (doc/notes/bank-channel-1-fine-stage.md).
     - ``bank:bank_reach_low``, ``bank:bank_reach_high``, ``bank:bank_centring_high`` and
       ``bank:bank_centring_low`` (bench ``trim``); channel 1's misses stand in ``signoff/pending``
   * - R29
     - One trim table cannot serve fine stages from about 0.1 to 3.6 nA, because the s cells drift against the
       unit leg as the current falls.
     - Serious
     - Each channel has its own table under model/bank_trim/, written by ``model/make_trim_table.py --bank`` from
       the typical bank run at all 32 codes, and the trim takes the channel's centre and table. The dac deck
       runs fed from channel 1's and channel 12's reference lines. In channel 1 the drift was about four times
       the plan's estimate (doc/notes/bank-channel-1-fine-stage.md).
     - ``bank:bank_f0_trimmed_high``, ``bank:bank_f0_trimmed_low``, ``bank:bank_trim_refused``, and the
       ``bank:bank_dac_ch01_*`` and ``bank:bank_dac_ch12_*`` rows (benches ``dac_ch01`` and ``dac_ch12``)
   * - R30
     - At sf, 70 C, 1.98 V the bank would draw about 880 nA (1.74 uW), and a power-down that keeps the fine
       stage, cref and the bank_ref leg running would draw 4 % of channel 6's current and 14 % of channel 1's.
     - Serious
     - The bank's power is held to 1.5 uW at typical and its supply current to 900 nA at every corner. The
       power-down comes with the next step of the bank.
     - ``bank:bank_power`` and ``bank:bank_supply_current`` (bench ``trim``); the power-down rows are not
       built yet
   * - R31
     - THD on the whole bank costs about two CPU-hours a run.
     - Serious
     - THD runs each channel alone on bias_tree, bank_ref and its slice, three channels a bench.
     - ``bank_thd:bank_thd_channels_1_to_3`` to ``bank_thd:bank_thd_channels_10_to_12`` (benches ``thd_a`` to
       ``thd_d``) and the wall time that ``.ci/run`` prints
   * - R32
     - The isolation reference would run at channel 6's current if it were bpf_channel.
     - Minor
     - The reference is bias_tree, bank_ref and the one slice at the same codes, with the bank's wiring.
     - ``bank:bank_isolation`` (bench ``trim``)
   * - R33
     - A one-unit bank_ref leg gives about 3.8 % sigma on a_k.
     - Minor
     - Legs of two or three units where the cell count stays small (channels 4 and 6 to 12). Channels 1, 2, 3
       and 5 keep one unit, because two would double their diodes' 104, 52, 30 and 13 cells.
     - ``bank:bank_reach_low`` and ``bank:bank_reach_high``; the bank's mismatch run comes with the next step
   * - R34
     - Half a tail unit cannot be drawn, and width copies do not scale.
     - Minor
     - qdac's vtailq diode is four tail units (W=4 L=19.5) and q2 switches a fifth of the same size in through
       its own cascode, so every ratio falls to 0.7995 of its q2-low value. Units of W=2 were tried first and
       carried 0.79 of half a W=4 unit (doc/notes/qdac-half-width-diode-units.md).
     - ``qdac:q2_step`` on the extracted qdac, and ``bank:bank_q_typical_high`` to ``bank:bank_q_low`` for
       channels 3, 4, 7 and 8 at their q2 codes
   * - R35
     - bank_ref can grow to 45,000 um2 of gate.
     - Minor
     - The counts above come to 355 unit cells, about 70,000 um2 of gate, 104 of the cells in channel 1.
       The datasheet gives the area. bank_ref is drawn in the next step.
     - The datasheet's bank section; bank_ref's drawn area comes with its layout
   * - R36
     - The follower's THD at channel 12's own Q code reads 1 to 2 %.
     - Minor
     - The THD benches print THD at each channel's own Q code beside the row's figure at the lowest Q code, and
       the datasheet explains it.
     - Benches ``thd_a`` to ``thd_d`` of ``signoff/bank_thd.toml`` (thd_own_pct of every channel)
