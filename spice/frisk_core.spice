* frisk_core: the cell drawn as one layout
.subckt frisk_core VDDO VDDL VSS IREF XIN XOUT CLK
xmirror VDDO IREF VS IBC IPR VSS frisk_mirror
xamp IREF VS XIN XOUT VSS frisk_amp
xbias XIN XOUT IPR VSS frisk_pseudores
xcomp VDDL VSS XIN XOUT IBC CMP frisk_comp
xbuf VDDL VSS IBC CMP CLK frisk_buf

.ends
