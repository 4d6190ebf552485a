.subckt gusq_coil ip in ct

* halves
* 1.4 nH each with k = 0.5 gives 4.44 nH across ip and in at 5.5 GHz; the
* series resistance sets Q = 12 there at 27 C and follows TopMetal2's
* 3800 ppm/K ("SG13G2 Process Specification", section 2.13), so Q is 16 at
* -40 C and 10 at 85 C
l_plus ip plus_end 1.40n
r_plus plus_end ct 5.5 tc1=3.8e-3
r_minus ct minus_end 5.5 tc1=3.8e-3
l_minus minus_end in 1.40n
k_halves l_plus l_minus 0.5

* substrate
* The coil has no substrate pin: its capacitance returns to node 0, the
* substrate under the macro.
c_plus_sub ip plus_sub 22f
r_plus_sub plus_sub 0 60
c_minus_sub in minus_sub 22f
r_minus_sub minus_sub 0 60
c_ct_sub ct 0 15f

.ends gusq_coil
