* stand-ins for the ring's output buffer on CLK and for the driver of EN, of kit devices

* CLOCK BUFFER
* A smallest inverter at a fan-out of 3.5, as in a ring stage, then one sized for a fan-out of
* about 3.5 into the extracted CLK pin (10.6 to 10.8 fF).
.subckt clock_buffer in out vdd
Xfirst_n middle in 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
Xfirst_p middle in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xload_n load middle 0 0 sg13_lv_nmos w=0.54u l=0.13u ng=1
Xload_p load middle vdd vdd sg13_lv_pmos w=1.08u l=0.13u ng=1
Xlast_n out middle 0 0 sg13_lv_nmos w=0.51u l=0.13u ng=1
Xlast_p out middle vdd vdd sg13_lv_pmos w=1.02u l=0.13u ng=1
.ends

* EN BUFFER
* Two inverters with a fan-out of about 4 into the extracted EN pin (49 to 50 fF).
.subckt enable_buffer in out vdd
Xfirst_n middle in 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
Xfirst_p middle in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xlast_n out middle 0 0 sg13_lv_nmos w=2.1u l=0.13u ng=1
Xlast_p out middle vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1
.ends
