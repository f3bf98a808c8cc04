* ==============================================================================
* pda_comparator.spice : switched-capacitor PDA comparator
* ==============================================================================

.subckt pda_comparator VIN VSS VFB VREF VOUT AZ AZB AZE AZEB CP CPB CMP

* ------------------------------------------------------------------------------
* Proportional branch
* ------------------------------------------------------------------------------

xcp   X1 P cap_cmim w=4.45u l=4.45u                                                              ; C_P 30 fF, with C_A within the 37 fF sampling budget

* bottom-plate switches
xspr  P   AZ   VREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; settles in 8 ns behind the VREF decoupling
xspr2 P   AZB  VREF VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xspf  P   CP   VFB  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; small beside the 22.5 kOhm of the divider
xspf2 P   CPB  VFB  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Half-size dummies on the complementary phase take back the channel charge
* of each bottom-plate edge. The VFB side needs its own pair because the
* divider is 22.5 kOhm, so a kick there would still reach P in the compare
* phase.
xdp   P   AZB  P    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u ; half of xspr
xdpb  P   AZ   P    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdq   P   CPB  P    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u ; half of xspf
xdqb  P   CP   P    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdv   VFB CPB  VFB  VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u ; half of xspf
xdvb  VFB CP   VFB  VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* ------------------------------------------------------------------------------
* Averaging branch
* ------------------------------------------------------------------------------

xravg VFB F VSS rppd w=0.5u l=150u                                                               ; 77 kOhm
xcf   F   VSS cap_cmim w=12u l=12u                                                               ; 218 fF, 17 ns with xravg
xca   X1  A cap_cmim w=2u l=2u                                                                   ; C_A 6 fF, a lag of 3.4 ns against the lead of C_D

* bottom-plate switches
xsar  A   AZ   VREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; as xspr
xsar2 A   AZB  VREF VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsaf  A   CP   F    VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; as xspf
xsaf2 A   CPB  F    VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dummies
xda   A   AZB  A    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u ; half of xsar
xdab  A   AZ   A    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdf   A   CPB  A    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u ; half of xsaf
xdfb  A   CP   A    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdg   F   CPB  F    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u ; half of xsaf, F holds a kick for 17 ns
xdgb  F   CP   F    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* ------------------------------------------------------------------------------
* Derivative branch
* ------------------------------------------------------------------------------

xcd   X1  VOUT cap_cmim w=3.45u l=3.45u                                                          ; C_D 18 fF, tau_D 9.6 ns

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

xn1   Y1  X1   VSS  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u    ; short, a gain near 10 keeps 4 mV at VFB linear
xp1   Y1  X1   VIN  VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.48u pd=2.48u    ; trip near VIN/2

* auto-zero switch, opened first by AZE
xs1   X1  AZE  Y1   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; 41 kOhm at ss_cold
xs1b  X1  AZEB Y1   VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The X1 dummies are 0.48 um rather than half of xs1. The trim nulls the
* systematic offset left by the split of the channel charge at tt.
xd1   X1  AZEB X1   VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 as=0.163p ad=0.163p ps=1.64u pd=1.64u  ; trimmed
xd1b  X1  AZE  X1   VIN sg13_lv_pmos w=0.48u l=0.13u ng=1 as=0.163p ad=0.163p ps=1.64u pd=1.64u
xd1o  Y1  AZEB Y1   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; half of xs1
xd1p  Y1  AZE  Y1   VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

xc12  X2  Y1 cap_cmim w=3.2u l=3.2u                                                              ; 16 fF, holds the latch kickback on X2 small
xn2   Y2  X2   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; as stage 1, less current
xp2   Y2  X2   VIN  VIN sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; trip raised for the NMOS pair of the latch
xs2   X2  AZ   Y2   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; settles X2 before AZE opens
xs2b  X2  AZB  Y2   VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2   X2  AZB  X2   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; half of xs2
xd2b  X2  AZ   X2   VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2o  Y2  AZB  Y2   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p  Y2  AZ   Y2   VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Strobed latch
* ------------------------------------------------------------------------------
* The latch weighs Y2 against X2, which auto-zero makes equal, so its own
* threshold needs no reference and the stage 2 gain appears as A2 + 1. Its
* reset edge kicks X2 through the pair's gates, so the reset must come while
* X2 is still tied to Y2. ARM is set by CP and cleared by AZ, which lets the
* latch decide in the gap after CP falls, but not in the gap before it rises.

* arming latch
xarp1 AM1  AZ   VIN  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u  ; minimum NOR pair
xarp2 ARM  ARMB AM1  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
xarn1 ARM  AZ   VSS  VSS sg13_lv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; weak, the latch keeps deciding into auto-zero
xarn2 ARM  ARMB VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xabp1 AM2  CP   VIN  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
xabp2 ARMB ARM  AM2  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
xabn1 ARMB CP   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xabn2 ARMB ARM  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* strobe, high while ARM is set and CP is low
xstp1 SM   CP   VIN  VIN sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.204p ps=3.08u pd=1.54u  ; drives the tail and four reset gates
xstp2 STB  ARMB SM   VIN sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.204p ad=0.408p ps=1.54u pd=3.08u
xstn1 STB  CP   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstn2 STB  ARMB VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch
xlt   TL  STB  VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; tail, decides 1 mV at VFB inside the 0.3 ns gap
xla   DA  X2   TL   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; input pair, its mismatch is divided by the stage gains
xlb   DB  Y2   TL   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The strobe pulls DA and TL down and kicks the floating X2 more than the
* driven Y2. Gates on STB kick both inputs back up. The width is trimmed for
* zero trip at tt.
xka   STB X2   STB  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; trimmed
xkb   STB Y2   STB  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlna  OA  OB   DA   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; regeneration
xlnb  OB  OA   DB   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpa  OA  OB   VIN  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlpb  OB  OA   VIN  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset
xrpa  OA  STB  VIN  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrpb  OB  STB  VIN  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrda  DA  STB  VIN  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; clears the pair's drains, no memory of the last decision
xrdb  DB  STB  VIN  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Hold latch
* ------------------------------------------------------------------------------
* NAND set-reset latch. OA falls when X2 is above Y2, which is VFB below
* VREF, and sets CMP. Both inputs are high from the start of auto-zero to the
* next strobe, and CMP holds.

xsan1 CMP OA   SA   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; one sg13g2_buf_1 input
xsan2 SA  CMPB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsap1 CMP OA   VIN  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsap2 CMP CMPB VIN  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbn1 CMPB OB  SB   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbn2 SB  CMP  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbp1 CMPB OB  VIN  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbp2 CMPB CMP VIN  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xw1   X1   VSS cparasitic c=2f                                                                   ; wire-load estimate
xw2   Y1   VSS cparasitic c=2f                                                                   ; wire-load estimate
xw3   X2   VSS cparasitic c=1f                                                                   ; wire-load estimate
xw4   Y2   VSS cparasitic c=1f                                                                   ; wire-load estimate
xw5   P    VSS cparasitic c=2f                                                                   ; wire-load estimate
xw6   A    VSS cparasitic c=2f                                                                   ; wire-load estimate
xw7   OA   VSS cparasitic c=1f                                                                   ; wire-load estimate
xw8   OB   VSS cparasitic c=1f                                                                   ; wire-load estimate
xw9   STB  VSS cparasitic c=1f                                                                   ; wire-load estimate
xw12  ARM  VSS cparasitic c=0.5f                                                                 ; wire-load estimate
xw13  ARMB VSS cparasitic c=0.5f                                                                 ; wire-load estimate
xw10  CMP  VSS cparasitic c=2f                                                                   ; wire-load estimate
xw11  CMPB VSS cparasitic c=1f                                                                   ; wire-load estimate
.ends pda_comparator
