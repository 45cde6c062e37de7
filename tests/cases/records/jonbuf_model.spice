.model jonbuf_model jonbuf
+ vos=2.315453e-04
+ gm1=6.501224e-04
+ gm1_low=6.099813e-04
+ gm1_high=6.948947e-04
+ level_low=2.000000e-01
+ level_high=1.000000e+00
+ i1max_rise=8.397524e-05
+ i1max_fall=1.169496e-04
+ r1=1.203474e+06
+ c1=8.540837e-13
+ cc=5.781045e-12
+ rz=9.959774e+01
+ hc=9.836633e-01
+ cf=6.756901e-14
+ gf=2.534780e-11
+ gm2=7.233627e-03
+ r2=4.430971e+03
+ c2=3.462712e-12
+ swing_low=1.352801e-02
+ swing_high=1.250200e-02
+ iq=5.349023e-04
+ iqo=2.708394e-04
+ rbias=3.585600e+04
+ knee=2.000000e-03
+ glimit=1.000000e+00
