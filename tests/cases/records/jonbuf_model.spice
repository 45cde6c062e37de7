* gm1_low, gm1_high, level_low, level_high, knee and glimit were added after the run, with the values
* that the model then took by default (gm1, 0.2 V, 1.0 V, 2 mV, 1 S), since the model now has no usable default.
.model jonbuf_model jonbuf
+ vos=3.350571e-04
+ gm1=6.458701e-04
+ gm1_low=6.458701e-04
+ gm1_high=6.458701e-04
+ level_low=2.000000e-01
+ level_high=1.000000e+00
+ i1max_rise=7.006197e-05
+ i1max_fall=6.599445e-05
+ r1=8.677575e+05
+ c1=6.825180e-13
+ cc=5.784354e-12
+ rz=1.357983e+03
+ cf=6.808706e-14
+ gf=2.539000e-11
+ gm2=7.241847e-03
+ r2=4.425815e+03
+ c2=3.556057e-12
+ swing_low=1.289113e-02
+ swing_high=1.240100e-02
+ knee=2.000000e-03
+ glimit=1.000000e+00
+ iq=5.223411e-04
+ iqo=2.713326e-04
+ rbias=3.585637e+04
