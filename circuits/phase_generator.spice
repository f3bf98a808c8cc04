* ==============================================================================
* phase_generator.spice : non-overlapping phases, CLKC pulser and SEL
* ==============================================================================

.subckt phase_generator VIN VSS CLK PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB CLKC SEL

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

xclkb_p      clkb       CLK        VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; five gate loads, about 2 fF on the CLK pin
xclkb_n      clkb       CLK        VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkt_p      clkt       clkb       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; phase-2 NORs only
xclkt_n      clkt       clkb       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* ------------------------------------------------------------------------------
* Non-overlap core
* ------------------------------------------------------------------------------
* Each phase is fed back from its output pin to the other NOR, so the gap
* covers the full driver delay. The rppd line in each path sets most of the
* gap and the early lead, because it spreads far less over the corners
* than gate delay does.

* phase 1
xnor1_pa     nor1_mid   clkb       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.38u  ; minimum energy, the line sets the delay
xnor1_pb     nor1       PHI2       nor1_mid   VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.102p ps=0.38u pd=1.28u
xnor1_na     nor1       clkb       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnor1_nb     nor1       PHI2       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xline1       nor1       dly1       VSS             rppd w=0.5u l=46u  ; 24 kOhm, sets gap and early lead
xph1n_p      ph1_n      dly1       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; drives gate, complement and early NOR
xph1n_n      ph1_n      dly1       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xph1tg_n     ph1_tg     VIN        ph1_n      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches the complement inverter delay
xph1tg_p     ph1_tg     VSS        ph1_n      VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xph1p_p      ph1_p      ph1_n      VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one driver input, like the gate path
xph1p_n      ph1_p      ph1_n      VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv1_p      PHI1       ph1_tg     VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; switch gates of both copies and wire
xdrv1_n      PHI1       ph1_tg     VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrv1b_p     PHI1B      ph1_p      VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; same load as PHI1
xdrv1b_n     PHI1B      ph1_p      VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* phase 2
xnor2_pa     nor2_mid   clkt       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.38u  ; minimum energy, the line sets the delay
xnor2_pb     nor2       PHI1       nor2_mid   VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.102p ps=0.38u pd=1.28u
xnor2_na     nor2       clkt       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnor2_nb     nor2       PHI1       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xline2       nor2       dly2       VSS             rppd w=0.5u l=46u  ; 24 kOhm, sets gap and early lead
xph2n_p      ph2_n      dly2       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; drives gate, complement and early NOR
xph2n_n      ph2_n      dly2       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xph2tg_n     ph2_tg     VIN        ph2_n      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches the complement inverter delay
xph2tg_p     ph2_tg     VSS        ph2_n      VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xph2p_p      ph2_p      ph2_n      VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one driver input, like the gate path
xph2p_n      ph2_p      ph2_n      VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv2_p      PHI2       ph2_tg     VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; switch gates of both copies and wire
xdrv2_n      PHI2       ph2_tg     VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrv2b_p     PHI2B      ph2_p      VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; same load as PHI2
xdrv2b_n     PHI2B      ph2_p      VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Early phases
* ------------------------------------------------------------------------------
* The clock turns PHIxE off through the early NOR, well ahead of PHIx, and
* PHIxE rises one gate after PHIx. Its drivers are smaller than the main
* ones because they carry only the first-stage switches of one copy, which
* also keeps PHIxE from rising first.

* phase 1
xearly1_pa   early1_mid clkb       VIN        VIN  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.076p ps=1.48u pd=0.38u  ; fast fall from the clock
xearly1_pb   early1     ph1_n      early1_mid VIN  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.076p ad=0.136p ps=0.38u pd=1.48u
xearly1_na   early1     clkb       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xearly1_nb   early1     ph1_n      VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xearly1tg_n  early1_tg  VIN        early1     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches the inverter below
xearly1tg_p  early1_tg  VSS        early1     VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xearly1n_p   early1_n   early1     VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one driver input, like the gate path
xearly1n_n   early1_n   early1     VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv1e_p     PHI1E      early1_n   VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; first-stage switches of one copy
xdrv1e_n     PHI1E      early1_n   VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv1eb_p    PHI1EB     early1_tg  VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same load as PHI1E
xdrv1eb_n    PHI1EB     early1_tg  VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* phase 2
xearly2_pa   early2_mid clkt       VIN        VIN  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.076p ps=1.48u pd=0.38u  ; fast fall from the clock
xearly2_pb   early2     ph2_n      early2_mid VIN  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.076p ad=0.136p ps=0.38u pd=1.48u
xearly2_na   early2     clkt       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xearly2_nb   early2     ph2_n      VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xearly2tg_n  early2_tg  VIN        early2     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; matches the inverter below
xearly2tg_p  early2_tg  VSS        early2     VIN  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xearly2n_p   early2_n   early2     VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one driver input, like the gate path
xearly2n_n   early2_n   early2     VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv2e_p     PHI2E      early2_n   VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; first-stage switches of one copy
xdrv2e_n     PHI2E      early2_n   VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv2eb_p    PHI2EB     early2_tg  VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same load as PHI2E
xdrv2eb_n    PHI2EB     early2_tg  VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* ------------------------------------------------------------------------------
* CLKC pulser
* ------------------------------------------------------------------------------
* One rppd line is tapped twice. CLKC is the XOR of the two taps, so it
* rises when tap_a switches and falls when tap_b does, after either CLK edge.

xline_p      line_in    clkb       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; line impedance dominates
xline_n      line_in    clkb       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xtap_a       line_in    tap_a      VSS             rppd w=0.5u l=64u  ; 33 kOhm, CLKC delay
xtap_b       tap_a      tap_b      VSS             rppd w=0.5u l=212u  ; 110 kOhm, CLKC width

* tap receivers
xtap_an_p    tap_a_n    tap_a      VIN        VIN  sg13_lv_pmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u  ; trip point near VIN/2 for equal edges
xtap_an_n    tap_a_n    tap_a      VSS        VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtap_ap_p    tap_a_p    tap_a_n    VIN        VIN  sg13_lv_pmos w=0.225u l=0.13u ng=1 as=0.0765p ad=0.0765p ps=1.13u pd=1.13u  ; minimum
xtap_ap_n    tap_a_p    tap_a_n    VSS        VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtap_bn_p    tap_b_n    tap_b      VIN        VIN  sg13_lv_pmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u  ; trip point near VIN/2 for equal edges
xtap_bn_n    tap_b_n    tap_b      VSS        VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtap_bp_p    tap_b_p    tap_b_n    VIN        VIN  sg13_lv_pmos w=0.225u l=0.13u ng=1 as=0.0765p ad=0.0765p ps=1.13u pd=1.13u  ; minimum
xtap_bp_n    tap_b_p    tap_b_n    VSS        VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* XOR as an AOI22, CLKC = not(a.b + a_n.b_n)
xxor_p1      xor_up     tap_a_p    VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.0855p ps=1.58u pd=0.38u  ; stacks drive a buffer input and wire
xxor_p2      xor_up     tap_b_p    VIN        VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.0855p ps=1.58u pd=0.38u
xxor_p3      CLKC       tap_a_n    xor_up     VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.0855p ad=0.153p ps=0.38u pd=1.58u
xxor_p4      CLKC       tap_b_n    xor_up     VIN  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.0855p ad=0.153p ps=0.38u pd=1.58u
xxor_n1      CLKC       tap_a_p    xor_dn1    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.102p ps=0.38u pd=1.28u
xxor_n2      xor_dn1    tap_b_p    VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.38u
xxor_n3      CLKC       tap_a_n    xor_dn2    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.102p ps=0.38u pd=1.28u
xxor_n4      xor_dn2    tap_b_n    VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.38u

* ------------------------------------------------------------------------------
* SEL
* ------------------------------------------------------------------------------

xsel_p       SEL        clkb       VIN        VIN  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; one buffer input and wire
xsel_n       SEL        clkb       VSS        VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xwphi1       PHI1       VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi1b      PHI1B      VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi1e      PHI1E      VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi1eb     PHI1EB     VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi2       PHI2       VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi2b      PHI2B      VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi2e      PHI2E      VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwphi2eb     PHI2EB     VSS cparasitic c=3f  ; wire-load estimate, route to the comparators
xwclkc       CLKC       VSS cparasitic c=2f  ; wire-load estimate
xwsel        SEL        VSS cparasitic c=2f  ; wire-load estimate
xwclkb       clkb       VSS cparasitic c=1f  ; wire-load estimate
xwclkt       clkt       VSS cparasitic c=1f  ; wire-load estimate
xwph1_n      ph1_n      VSS cparasitic c=1f  ; wire-load estimate
xwph2_n      ph2_n      VSS cparasitic c=1f  ; wire-load estimate
.ends phase_generator
