* D latch with active-low reset
.subckt latch D G RESET_B Q VDD VSS

* Buffer D, weak then strong, to keep each constraint well away from 0 ns
XMN0 d_b D VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMP0 d_b D VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMN1 d_buf d_b VSS VSS sg13_hv_nmos w=3u l=0.45u
XMP1 d_buf d_b VDD VDD sg13_hv_pmos w=6u l=0.45u

* Buffer RESET_B, weak then strong
XMN2 reset RESET_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMP2 reset RESET_B VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMN3 reset_buf reset VSS VSS sg13_hv_nmos w=3u l=0.45u
XMP3 reset_buf reset VDD VDD sg13_hv_pmos w=6u l=0.45u

* Invert G
XMN4 g_b G VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP4 g_b G VDD VDD sg13_hv_pmos w=2u l=0.45u

* Pass D while G is high
XMN5 store G d_buf VSS sg13_hv_nmos w=1u l=0.45u
XMP5 store g_b d_buf VDD sg13_hv_pmos w=2u l=0.45u

* Gate the stored value with the reset
XMN6 store_b store mid VSS sg13_hv_nmos w=2u l=0.45u
XMN7 mid reset_buf VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP6 store_b store VDD VDD sg13_hv_pmos w=2u l=0.45u
XMP7 store_b reset_buf VDD VDD sg13_hv_pmos w=2u l=0.45u

* Feed back while G is low
XMN8 back store_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP8 back store_b VDD VDD sg13_hv_pmos w=2u l=0.45u
XMN9 store g_b back VSS sg13_hv_nmos w=1u l=0.45u
XMP9 store G back VDD sg13_hv_pmos w=2u l=0.45u

* Drive Q
XMN10 Q store_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP10 Q store_b VDD VDD sg13_hv_pmos w=2u l=0.45u
.ends latch
