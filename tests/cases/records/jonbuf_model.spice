.model jonbuf_model jonbuf
+ vos=2.275605e-04
+ gm1=6.500797e-04
+ gm1_low=6.099476e-04
+ gm1_high=6.948873e-04
+ level_low=2.000000e-01
+ level_high=1.000000e+00
+ i1max_rise=8.627865e-05
+ i1max_fall=1.332692e-04
+ r1=1.210870e+06
+ c1=7.152054e-13
+ ccn=3.209055e-12
+ rzn=2.028852e+02
+ hcn=9.836666e-01
+ ccp=3.209054e-12
+ rzp=1.483661e+03
+ hcp=9.771902e-01
+ cf=6.938683e-14
+ gf=3.928803e-11
+ gm2=7.229621e-03
+ r2=4.433986e+03
+ c2=2.982988e-12
+ swing_low=1.353691e-02
+ swing_high=1.250300e-02
+ iq=5.346350e-04
+ iqo=2.705775e-04
+ rbias=3.585606e+04
+ knee=2.000000e-03
+ glimit=1.000000e+00
