* Self-test off, its inputs held low through the logic's source resistance

vselftest_off selftest_off 0 0
rselftest selftest selftest_off 200
rcouple couple selftest_off 200
rzero_i5 zero_i5 selftest_off 200
rzero_i4 zero_i4 selftest_off 200
rzero_i3 zero_i3 selftest_off 200
rzero_i2 zero_i2 selftest_off 200
rzero_i1 zero_i1 selftest_off 200
rzero_i0 zero_i0 selftest_off 200
rzero_q5 zero_q5 selftest_off 200
rzero_q4 zero_q4 selftest_off 200
rzero_q3 zero_q3 selftest_off 200
rzero_q2 zero_q2 selftest_off 200
rzero_q1 zero_q1 selftest_off 200
rzero_q0 zero_q0 selftest_off 200
cflag_i flag_i 0 10f
cflag_q flag_q 0 10f
