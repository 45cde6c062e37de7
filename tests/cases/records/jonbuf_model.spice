.model jonbuf_model jonbuf
+ vos=2.408592e-04
+ gm1=6.500946e-04
+ gm1_low=6.099892e-04
+ gm1_high=6.948550e-04
+ level_low=2.000000e-01
+ level_high=1.000000e+00
+ i1max_rise=8.683664e-05
+ i1max_fall=1.215711e-04
+ r1=1.211173e+06
+ c1=6.897743e-13
+ cc=5.775922e-12
+ rz=9.966640e+01
+ hc=9.836474e-01
+ cf=6.703324e-14
+ gf=3.923321e-11
+ gm2=7.214606e-03
+ r2=4.444184e+03
+ c2=2.876183e-12
+ swing_low=1.352968e-02
+ swing_high=1.250200e-02
+ iq=5.337671e-04
+ iqo=2.697124e-04
+ rbias=3.585606e+04
+ knee=2.000000e-03
+ glimit=1.000000e+00
