* A device whose continuation (line 5) holds a parameter without a value; the error names line 4,
* where the device begins.
.subckt continuation_garbled A Y VDD VINT VSS
XMN0 Y A VSS VSS sg13_hv_nmos
+ w=1u l=
.ends continuation_garbled
