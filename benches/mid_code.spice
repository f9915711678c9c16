* Code 16 on T[4:0] through the logic's source resistance

vt4 t4_source 0 {vddd}
vt3 t3_source 0 0
vt2 t2_source 0 0
vt1 t1_source 0 0
vt0 t0_source 0 0
rt4 t4_source t4 200
rt3 t3_source t3 200
rt2 t2_source t2 200
rt1 t1_source t1 200
rt0 t0_source t0 200
