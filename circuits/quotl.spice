* QUOTL macro
.include quotl_bias.spice
.include quotl_dac.spice
.include quotl_compressor.spice
.include quotl_core.spice
.include quotl_loop_mirror.spice
.include quotl_expander.spice
.include quotl_gain_dac.spice

.subckt quotl VDD VSS INP INN OUTP OUTN IREF IG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0
xbias VDD VSS IREF PREF PCAS VCN quotl_bias
xdac VDD VSS PREF VCN PCAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D1P D1N D2P D2N DG A1P A1N A2P A2N F XG NIO quotl_dac
xcomp VDD VSS INP INN IREF GMC GAP GAN A1P A1N XS VCN PCAS quotl_compressor
xcore VDD VSS A1P A1N A2P A2N IG D1P D1N D2P D2N DG CG F L1P L1N X2P X2N GMC GAP GAN GEP GEN XS XG NIO quotl_core
xloop VDD VSS PCAS L1P L1N A2P A2N quotl_loop_mirror
xexp VDD VSS X2P X2N GEP GEN EP EN DEP DEN OUTP OUTN VCN PCAS NGD quotl_expander
xgdac VDD VSS PREF VCN GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 DEP DEN NGD quotl_gain_dac
.ends quotl
