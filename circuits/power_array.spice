* ==============================================================================
* power_array.spice : 32 ballasted sg13_lv PMOS units with drivers
* ==============================================================================

.subckt power_array VIN VSS VOUT
+ EN0  EN1  EN2  EN3  EN4  EN5  EN6  EN7
+ EN8  EN9  EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23
+ EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31

* ------------------------------------------------------------------------------
* Unit
* ------------------------------------------------------------------------------
* The rppd ballast takes about 90 % of the headroom, so the unit current follows
* the headroom and the resistor corner more than the PMOS corner, and it rises
* as VOUT droops. The unit is defined inside the array so that a deck which
* includes this file carries no second copy of it beside the sign-off netlist.

.subckt power_array_unit VIN VSS VOUT EN

* driver
xdriver_p gate  EN   VIN VIN sg13_lv_pmos w=2u  l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; switch off in 0.3 ns at ss_cold
xdriver_n gate  EN   VSS VSS sg13_lv_nmos w=1u  l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch on in 0.3 ns at ss_cold

* switch and ballast
xswitch   drain gate VIN VIN sg13_lv_pmos w=30u l=0.13u ng=10 as=6.6p  ad=5.7p  ps=40.4u pd=33.8u   ; 100 Ohm at ss_hot, a tenth of the unit
xballast  drain VOUT VSS     rppd w=2u l=5.4u                                                       ; 815 Ohm at ss_hot for 6.1 mA in all, under 0.61 mA a unit at ff_cold

* wire loads
xcgate    gate  VSS cparasitic c=3f   ; wire-load estimate, gate strap over 10 fingers
xcdrain   drain VSS cparasitic c=1f   ; wire-load estimate
.ends power_array_unit

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

xunit0  VIN VSS VOUT EN0  power_array_unit
xunit1  VIN VSS VOUT EN1  power_array_unit
xunit2  VIN VSS VOUT EN2  power_array_unit
xunit3  VIN VSS VOUT EN3  power_array_unit
xunit4  VIN VSS VOUT EN4  power_array_unit
xunit5  VIN VSS VOUT EN5  power_array_unit
xunit6  VIN VSS VOUT EN6  power_array_unit
xunit7  VIN VSS VOUT EN7  power_array_unit
xunit8  VIN VSS VOUT EN8  power_array_unit
xunit9  VIN VSS VOUT EN9  power_array_unit
xunit10 VIN VSS VOUT EN10 power_array_unit
xunit11 VIN VSS VOUT EN11 power_array_unit
xunit12 VIN VSS VOUT EN12 power_array_unit
xunit13 VIN VSS VOUT EN13 power_array_unit
xunit14 VIN VSS VOUT EN14 power_array_unit
xunit15 VIN VSS VOUT EN15 power_array_unit
xunit16 VIN VSS VOUT EN16 power_array_unit
xunit17 VIN VSS VOUT EN17 power_array_unit
xunit18 VIN VSS VOUT EN18 power_array_unit
xunit19 VIN VSS VOUT EN19 power_array_unit
xunit20 VIN VSS VOUT EN20 power_array_unit
xunit21 VIN VSS VOUT EN21 power_array_unit
xunit22 VIN VSS VOUT EN22 power_array_unit
xunit23 VIN VSS VOUT EN23 power_array_unit
xunit24 VIN VSS VOUT EN24 power_array_unit
xunit25 VIN VSS VOUT EN25 power_array_unit
xunit26 VIN VSS VOUT EN26 power_array_unit
xunit27 VIN VSS VOUT EN27 power_array_unit
xunit28 VIN VSS VOUT EN28 power_array_unit
xunit29 VIN VSS VOUT EN29 power_array_unit
xunit30 VIN VSS VOUT EN30 power_array_unit
xunit31 VIN VSS VOUT EN31 power_array_unit

* wire loads
xcbus   VOUT VSS cparasitic c=30f   ; wire-load estimate, VOUT bus along 32 units
.ends power_array
