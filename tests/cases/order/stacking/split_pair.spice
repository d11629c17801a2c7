* split_pair: an inverter on V_int whose NMOS has 2 fingers of 1.0 um, too wide for the band over the VINT island
* Over the island it stands as 4 fingers of 0.5 um; 3 fingers of 0.667 um would leave the 5 nm grid
.subckt split_pair A Y VDD VINT VSS
XN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=1
XI Y A VINT VINT sg13_hv_pmos w=0.56u l=0.45u ng=2 m=1
.ends split_pair
