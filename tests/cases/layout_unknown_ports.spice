* Test case for layout/quotl_core.py: a port list that no design has
.subckt quotl_core VDD VSS A1P A1N
+ NOSUCH
.ends quotl_core
