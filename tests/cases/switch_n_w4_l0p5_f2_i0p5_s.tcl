# switch_n_w4_l0p5_f2_i0p5_s, drawn by pewter (PowerSwitch)
load switch_n_w4_l0p5_f2_i0p5_s -silent
select top cell
erase *
box 0.000um 0.000um 1.870um 2.000um
paint mvndiff
box 0.290um -0.300um 0.790um 2.300um
paint poly
box 1.080um -0.300um 1.580um 2.300um
paint poly
box 0.290um -0.670um 1.580um -0.300um
paint poly
box 0.390um -0.570um 1.480um -0.400um
paint pc
box 0.310um -0.570um 1.560um -0.400um
paint li
box 0.390um -0.570um 1.480um -0.400um
paint mcon
box 0.330um -0.630um 1.540um -0.340um
paint m1
box 0.290um 2.300um 1.580um 2.670um
paint poly
box 0.390um 2.400um 1.480um 2.570um
paint pc
box 0.310um 2.400um 1.560um 2.570um
paint li
box 0.390um 2.400um 1.480um 2.570um
paint mcon
box 0.330um 2.340um 1.540um 2.630um
paint m1
box 0.060um 0.060um 0.230um 1.940um
paint mvndc
box 0.060um -0.020um 0.230um 2.020um
paint li
box 0.060um 0.060um 0.230um 1.940um
paint mcon
box -0.015um 0.000um 0.305um 2.000um
paint m1
box 0.850um 0.060um 1.020um 1.940um
paint mvndc
box 0.850um -0.020um 1.020um 2.020um
paint li
box 0.850um 0.060um 1.020um 1.940um
paint mcon
box 0.775um 0.000um 1.095um 2.000um
paint m1
box 1.640um 0.060um 1.810um 1.940um
paint mvndc
box 1.640um -0.020um 1.810um 2.020um
paint li
box 1.640um 0.060um 1.810um 1.940um
paint mcon
box 1.565um 0.000um 1.885um 2.000um
paint m1
box 0.000um 0.000um 1.870um 0.800um
paint m2
box 0.015um 0.030um 0.275um 0.770um
paint via1
box 1.595um 0.030um 1.855um 0.770um
paint via1
box 0.000um 1.200um 1.870um 2.000um
paint m2
box 0.805um 1.230um 1.065um 1.970um
paint via1
box -0.950um -1.420um 2.820um -1.070um
paint mvpsd
box -0.950um 3.070um 2.820um 3.420um
paint mvpsd
box -0.950um -1.070um -0.600um 3.070um
paint mvpsd
box 2.470um -1.070um 2.820um 3.070um
paint mvpsd
box -0.830um -1.300um 2.700um -1.130um
paint mvpsc
box -0.830um 3.130um 2.700um 3.300um
paint mvpsc
box -0.830um -1.130um -0.660um 3.130um
paint mvpsc
box 2.530um -1.130um 2.700um 3.130um
paint mvpsc
box -0.910um -1.380um 2.780um -1.050um
paint li
box -0.910um 3.050um 2.780um 3.380um
paint li
box -0.910um -1.050um -0.580um 3.050um
paint li
box 2.450um -1.050um 2.780um 3.050um
paint li
box -0.830um -1.300um 2.700um -1.130um
paint mcon
box -0.830um 3.130um 2.700um 3.300um
paint mcon
box -0.830um -1.130um -0.660um 3.130um
paint mcon
box 2.530um -1.130um 2.700um 3.130um
paint mcon
box -0.980um -1.450um 2.850um -1.040um
paint m1
box -0.980um 3.040um 2.850um 3.450um
paint m1
box -0.980um -1.040um -0.570um 3.040um
paint m1
box 2.440um -1.040um 2.850um 3.040um
paint m1
box 0.000um 1.200um 1.870um 2.000um
label D FreeSans 0.2um 0 0 0 c m2
port make
box 0.330um 2.340um 1.540um 2.630um
label G FreeSans 0.2um 0 0 0 c m1
port make
box 0.000um 0.000um 1.870um 0.800um
label S FreeSans 0.2um 0 0 0 c m2
port make
box -0.980um -1.450um 2.850um -1.040um
label B FreeSans 0.2um 0 0 0 c m1
port make
save switch_n_w4_l0p5_f2_i0p5_s
