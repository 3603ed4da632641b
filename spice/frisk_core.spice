* frisk_core: the cell drawn as one layout
.subckt frisk_core VDDO VDDL VSS IREF XIN XOUT CLK
xmirror VDDO IREF VS IBC IPR VSS frisk_mirror
xamp VDDO VS XIN XOUT VSS frisk_amp
xbias XIN XOUT IPR VSS frisk_pseudores
xcomp VDDL VSS XIN XOUT IBC CMP frisk_comp
xbuf VDDL VSS IBC CMP CLK frisk_buf

* estimated wire loads until the core is drawn
cw_xin XIN VSS 20f
cw_xout XOUT VSS 20f
cw_vs VS VSS 5f
cw_iref IREF VSS 5f
cw_ibc IBC VSS 10f
cw_cmp CMP VSS 5f
cw_clk CLK VSS 5f
.ends
