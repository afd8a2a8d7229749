* Recorded DOUT, written by benches/retrigger_post.py record from a development run outside the project
* at ss_cold (1.08 V, -10 C): bias, trim DAC at code 32, discriminator with mismatch seed 17 on it alone
* (hysteresis 1.88 mV, the narrowest of 20 samples) and the one-shot, with SO driven through R3 by the
* noiseless tail of an uncut 500 fC hit plus SO's own noise spectrum drawn with seed 17. DOUT falls,
* rises again 93 ns later and falls. The hit's first edge is moved to 100 ns.
Vdin     din_set  0  pwl(
+ 0.000000e+00 {0.00000*vdd}
+ 9.994976e-08 {-0.02166*vdd}
+ 1.000000e-07 {0.02642*vdd}
+ 1.000353e-07 {0.21672*vdd}
+ 1.000800e-07 {0.65386*vdd}
+ 1.001034e-07 {0.86625*vdd}
+ 1.001272e-07 {0.96299*vdd}
+ 1.001529e-07 {0.98841*vdd}
+ 7.867902e-07 {0.98562*vdd}
+ 7.869041e-07 {0.84385*vdd}
+ 7.870395e-07 {0.49781*vdd}
+ 7.870801e-07 {0.36817*vdd}
+ 7.871143e-07 {0.25848*vdd}
+ 7.871557e-07 {0.13778*vdd}
+ 7.872001e-07 {0.05363*vdd}
+ 7.872241e-07 {0.03246*vdd}
+ 7.872523e-07 {0.01982*vdd}
+ 8.796017e-07 {-0.01475*vdd}
+ 8.796720e-07 {0.04928*vdd}
+ 8.797156e-07 {0.29868*vdd}
+ 8.797229e-07 {0.36063*vdd}
+ 8.797373e-07 {0.49998*vdd}
+ 8.797549e-07 {0.68942*vdd}
+ 8.797751e-07 {0.86901*vdd}
+ 8.797968e-07 {0.95937*vdd}
+ 8.798217e-07 {0.98679*vdd}
+ 9.952985e-07 {0.99616*vdd}
+ 9.954151e-07 {0.87988*vdd}
+ 9.955529e-07 {0.55124*vdd}
+ 9.955905e-07 {0.43385*vdd}
+ 9.956263e-07 {0.31792*vdd}
+ 9.956610e-07 {0.20958*vdd}
+ 9.957061e-07 {0.09328*vdd}
+ 9.957156e-07 {0.07425*vdd}
+ 9.957226e-07 {0.06312*vdd}
+ 9.957365e-07 {0.04583*vdd}
+ 9.957588e-07 {0.02986*vdd}
+ 9.957865e-07 {0.01864*vdd}
+ )
