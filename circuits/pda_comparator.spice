* ==============================================================================
* pda_comparator.spice : switched-capacitor PDA comparator
* ==============================================================================

.subckt pda_comparator VIN VSS VFB VREF VOUT AZ AZB AZE AZEB CP CPB CMP

* ------------------------------------------------------------------------------
* Proportional branch
* ------------------------------------------------------------------------------

* C_P 30 fF as five matched units, with C_A within the 37 fF sampling budget
xcp1  X1 P cap_cmim w=2u l=2u
xcp2  X1 P cap_cmim w=2u l=2u
xcp3  X1 P cap_cmim w=2u l=2u
xcp4  X1 P cap_cmim w=2u l=2u
xcp5  X1 P cap_cmim w=2u l=2u

* Bottom-plate switches. The VREF pair is held on until the compare phase
* begins, so P is released on the CP edge that takes it to VFB, after AZ has
* sampled X2 and X3. A kick on P at that edge is erased as P settles to VFB,
* and the two pairs switch in opposite senses on one edge, so their channel
* charges cancel.
xspr  P   CPB  VREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; settles in 8 ns behind the VREF decoupling
xspr2 P   CP   VREF VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xspf  P   CP   VFB  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; small beside the 22.5 kOhm of the divider
xspf2 P   CPB  VFB  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* P is never left floating, so it needs no dummies. The VFB side keeps its
* pair because the divider is 22.5 kOhm and the other copy samples VFB.
xdv   VFB CPB  VFB  VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u ; half of xspf
xdvb  VFB CP   VFB  VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* ------------------------------------------------------------------------------
* Averaging branch
* ------------------------------------------------------------------------------

xravg VFB F VSS rppd w=0.5u l=150u                                                               ; 77 kOhm
xcf   F   VSS cap_cmim w=12u l=12u                                                               ; 218 fF, 17 ns with xravg
xca   X1  A cap_cmim w=2u l=2u                                                                   ; C_A 6 fF, a lag of 3.4 ns against the lead of C_D

* bottom-plate switches, released on the CP edge as those of P
xsar  A   CPB  VREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; as xspr
xsar2 A   CP   VREF VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsaf  A   CP   F    VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; as xspf
xsaf2 A   CPB  F    VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* F keeps its dummies, because it holds a kick for 17 ns
xdg   F   CPB  F    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u ; half of xsaf
xdgb  F   CP   F    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* ------------------------------------------------------------------------------
* Derivative branch
* ------------------------------------------------------------------------------

* C_D 60 fF as ten matched units, kd 2
xcd1  X1 VOUT cap_cmim w=2u l=2u
xcd2  X1 VOUT cap_cmim w=2u l=2u
xcd3  X1 VOUT cap_cmim w=2u l=2u
xcd4  X1 VOUT cap_cmim w=2u l=2u
xcd5  X1 VOUT cap_cmim w=2u l=2u
xcd6  X1 VOUT cap_cmim w=2u l=2u
xcd7  X1 VOUT cap_cmim w=2u l=2u
xcd8  X1 VOUT cap_cmim w=2u l=2u
xcd9  X1 VOUT cap_cmim w=2u l=2u
xcd10 X1 VOUT cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
* The diode-connected inverter sets the gain by its size ratio and cuts the
* time constant with it. The stage must settle in a third of the release
* that follows AZE at ss_cold.

xn1   Y1  X1   VSS  VSS sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; L 0.4 um keeps the trip current at ss_cold
xp1   Y1  X1   VIN  VIN sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1d  Y1  Y1   VSS  VSS sg13_lv_nmos w=0.15u l=1u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; one eighth of xn1 by W/L
xp1d  Y1  Y1   VIN  VIN sg13_lv_pmos w=0.3u l=1u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* auto-zero switch, opened first by AZE
xs1   X1  AZE  Y1   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1b  X1  AZEB Y1   VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1   X1  AZEB X1   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; half of xs1
xd1b  X1  AZE  X1   VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1o  Y1  AZEB Y1   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p  Y1  AZE  Y1   VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
* Released by AZE with stage 1, because its switch terms would reach VFB
* through only the gain of stage 1, and stage 3 stores both releases.

xc12  X2  Y1 cap_cmim w=2.8u l=2.8u                                                              ; 12 fF
xn2   Y2  X2   VSS  VSS sg13_lv_nmos w=0.22u l=0.4u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u
xp2   Y2  X2   VIN  VIN sg13_lv_pmos w=0.44u l=0.4u ng=1 as=0.15p ad=0.15p ps=1.56u pd=1.56u
xn2d  Y2  Y2   VSS  VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; 0.23 of xn2 by W/L
xp2d  Y2  Y2   VIN  VIN sg13_lv_pmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2   X2  AZE  Y2   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2b  X2  AZEB Y2   VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2   X2  AZEB X2   VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  ; half of xs2
xd2b  X2  AZE  X2   VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xd2o  Y2  AZEB Y2   VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xd2p  Y2  AZE  Y2   VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------
* Still in auto-zero while the first two stages settle from their release,
* and through the regeneration of the latch, whose kick it takes in place of
* Y2.

xc23  X3  Y2 cap_cmim w=2.6u l=2.6u                                                              ; 10 fF
xn3   Y3  X3   VSS  VSS sg13_lv_nmos w=0.22u l=0.4u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u
xp3   Y3  X3   VIN  VIN sg13_lv_pmos w=0.44u l=0.4u ng=1 as=0.15p ad=0.15p ps=1.56u pd=1.56u
xn3d  Y3  Y3   VSS  VSS sg13_lv_nmos w=0.15u l=1.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3d  Y3  Y3   VIN  VIN sg13_lv_pmos w=0.3u l=1.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3   X3  AZ   Y3   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3b  X3  AZB  Y3   VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3   X3  AZB  X3   VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  ; half of xs3
xd3b  X3  AZ   X3   VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xd3o  Y3  AZB  Y3   VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xd3p  Y3  AZ   Y3   VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* LAT is coupled from Y3 and auto-zeroed at the trip of the LATB inverter,
* which is the last gain stage while CP is high. The keeper closes the loop
* while AZE is high and regenerates from where LAT stood at the strobe. The
* auto-zero switch closes only between the falls of AZE and AZ, so LAT and
* LATB come back from the rails before each compare phase.

xc34  LAT Y3 cap_cmim w=2.6u l=2.6u                                                              ; 10 fF
xnl   LATB LAT VSS  VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpl   LATB LAT VIN  VIN sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* auto-zero switch, opened by AZ on the LAT side
xs4   LAT AZ   S4   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4e  S4  AZEB LATB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4b  LAT AZB  S4B  VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4f  S4B AZE  LATB VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4   LAT AZB  LAT  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; half of xs4
xd4b  LAT AZ   LAT  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* keeper, a clocked twin of the LATB inverter
xnk1  LAT AZE  NK   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk2  NK  LATB VSS  VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpk1  LAT AZEB PK   VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpk2  PK  LATB VIN  VIN sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Output hold
* ------------------------------------------------------------------------------
* Transparent while CP or AZE is high, so CMP follows LATB in the compare
* phase and the regenerated LATB after the strobe. It holds through the reset
* of LAT and the gap ahead of the compare phase. Every inverter from LATB to
* CMP is a copy of the LATB inverter, so each rests at the trip of the next
* while LATB rests at its own.

xnc   LATC LATB VSS  VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpc   LATC LATB VIN  VIN sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

xnh   CMPB CP   NH   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnh2  CMPB AZE  NH   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnh3  NH   LATC VSS  VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xph   CMPB CPB  PH   VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xph2  CMPB AZEB PH   VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xph3  PH   LATC VIN  VIN sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

xnhk  CMPB CPB  NHK  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnhk2 NHK  AZEB NHK2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnhk3 NHK2 CMP  VSS  VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xphk  CMPB CP   PHK  VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphk2 PHK  AZE  PHK2 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphk3 PHK2 CMP  VIN  VIN sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output driver, one sg13g2_buf_1 input
xno   CMP  CMPB VSS  VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpo   CMP  CMPB VIN  VIN sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends pda_comparator
