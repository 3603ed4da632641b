* frisk_tick: the macro
.subckt frisk_tick VDDO VDDL VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 XIN XOUT CLK
xcore VDDO VDDL VSS IREF XIN XOUT CLK frisk_core
xbank_in XIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS frisk_capbank
xbank_out XOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS frisk_capbank

* fixed load, centred on the extracted core; more of it on xin than an even
* split of c1 and c2 would give, as the xin capacitance moves with the rail (pushing)
xfix_in XIN VSS sky130_fd_pr__cap_mim_m3_1 W=20.5 L=20.5
xfix_out XOUT VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23

* estimated wire loads of the banks and trim lines
cw_bank_in XIN VSS 30f
cw_bank_out XOUT VSS 30f
.ends
