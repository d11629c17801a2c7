* A thin-oxide device model of the kit in a thick-oxide library (line 3).
.subckt lv_model A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends lv_model
