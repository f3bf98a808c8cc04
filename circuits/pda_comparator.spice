* ==============================================================================
* pda_comparator.spice : switched-capacitor PDA comparator
* ==============================================================================

.subckt pda_comparator VIN VSS VFB VREF VOUT AZ AZB AZE AZEB CP CPB CMP

* ------------------------------------------------------------------------------
* Input branches
* ------------------------------------------------------------------------------

* proportional
xcp   X1 P    cap_cmim w=3.6u l=3.6u     ; C_P 20 fF
xspr  P  AZ  VREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xspr2 P  AZB VREF VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp  P  AZB P    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdpb P  AZ  P    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xspf  P  CP  VFB  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xspf2 P  CPB VFB  VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdq  P  CPB P    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdqb P  CP  P    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdv  VFB CPB VFB VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdvb VFB CP  VFB VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* averaging
xravg VFB F VSS rppd w=0.5u l=150u       ; 77 kOhm
xcf   F   VSS cap_cmim w=12u l=12u       ; 218 fF, 17 ns with xravg
xca   X1 A    cap_cmim w=3.3u l=3.3u     ; C_A 17 fF
xsar  A  AZ  VREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsar2 A  AZB VREF VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xda  A  AZB A    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdab A  AZ  A    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xsaf  A  CP  F    VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsaf2 A  CPB F    VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdf  A  CPB A    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdfb A  CP  A    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdg  F  CPB F    VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdgb F  CP  F    VIN sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* derivative
xcd   X1 VOUT cap_cmim w=2.55u l=2.55u   ; C_D 10 fF

* ------------------------------------------------------------------------------
* Inverter stages
* ------------------------------------------------------------------------------

* stage 1
xn1  Y1 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1  Y1 X1 VIN VIN sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs1  X1 AZE  Y1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1b X1 AZEB Y1 VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1  X1 AZEB X1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1b X1 AZE  X1 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1o Y1 AZEB Y1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p Y1 AZE  Y1 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 2
xc12 X2 Y1 cap_cmim w=2.55u l=2.55u        ; 10 fF
xn2  Y2 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2  Y2 X2 VIN VIN sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs2  X2 AZ  Y2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2b X2 AZB Y2 VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2  X2 AZB X2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2b X2 AZ  X2 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2o Y2 AZB Y2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p Y2 AZ  Y2 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 3
xc23 X3 Y2 cap_cmim w=2.55u l=2.55u        ; 10 fF
xn3  Y3 X3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3  Y3 X3 VIN VIN sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs3  X3 AZ  Y3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3b X3 AZB Y3 VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3  X3 AZB X3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3b X3 AZ  X3 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3o Y3 AZB Y3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3p Y3 AZ  Y3 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

xni  LAT CP  NI  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni2 NI  Y3  VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi  LAT CPB PI  VIN sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpi2 PI  Y3  VIN VIN sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnl  LATB LAT VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpl  LATB LAT VIN VIN sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* keeper
xnk1 LAT  CPB  NK  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk2 NK   LATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpk1 LAT  CP   PK  VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpk2 PK   LATB VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output driver
xno  CMP LAT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpo  CMP LAT VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xw1  X1  VSS cparasitic c=2f             ; wire-load estimate
xw2  Y1  VSS cparasitic c=2f             ; wire-load estimate
xw3  X2  VSS cparasitic c=1f             ; wire-load estimate
xw4  Y2  VSS cparasitic c=2f             ; wire-load estimate
xw5  X3  VSS cparasitic c=1f             ; wire-load estimate
xw6  Y3  VSS cparasitic c=2f             ; wire-load estimate
xw7  P   VSS cparasitic c=2f             ; wire-load estimate
xw8  A   VSS cparasitic c=2f             ; wire-load estimate
xw9  LAT VSS cparasitic c=1f             ; wire-load estimate
xw10 CMP VSS cparasitic c=2f             ; wire-load estimate
.ends pda_comparator
