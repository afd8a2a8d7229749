* ----------------------------------------------------------------------------
* bhidra_channel.spice  one drift-tube readout channel, top level
* ----------------------------------------------------------------------------

.subckt bhidra_channel IN THR VBL HYST SEARCH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SEL3 SEL2 SEL1 SEL0 DOUT OUT IBIAS VDD VSS

Xbias    IBIAS VBL VBN VBP VBT VCP VCL VDD VSS                          bias
Xpreamp  IN IN PO VBN VBT VCP VCL VDD VSS                               preamp
Xshaper  PO SUM SUM SO SEL3 SEL2 SEL1 SEL0 VBN VBP VCP VDD VSS          shaper
Xdisc    SO THR TA TB HYST DOUT VBN VBP VDD VSS                         disc
Xtrimdac TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH TA TB VBN VDD VSS   trimdac
Xoneshot DOUT OUT VBN VBP VDD VSS                                       oneshot

.ends bhidra_channel
