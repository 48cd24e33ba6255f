* Sample-error phases: one test-length frame, modulator not clocked
* Typed out by scripts/phases.py; edit that script, not this file.
.param phases_end=1.689457e-05
.param sample_instant_0=4.020269e-06
.param hold_start_0=4.179214e-06
.param conversion_start_0_0=4.814697e-06
.param slot_end_0_0=7.318092e-06
.param conversion_start_0_1=7.993612e-06
.param slot_end_0_1=1.049701e-05
.param conversion_start_0_2=1.117253e-05
.param slot_end_0_2=1.367592e-05
.param conversion_start_0_3=1.435144e-05
.param slot_end_0_3=1.685484e-05
vsample sample 0 pwl(
+ 0 0 1.079773e-06 0 1.079973e-06 {vdd} 4.099742e-06 {vdd} 4.099942e-06 0
+ )
vfeedback feedback 0 pwl(
+ 0 0 1.079773e-06 0 1.079973e-06 {vdd} 4.020269e-06 {vdd} 4.020469e-06 0
+ )
vhold hold 0 pwl(
+ 0 0 4.179214e-06 0 4.179414e-06 {vdd}
+ )
vsel0 sel0 0 pwl(
+ 0 0 4.258687e-06 0 4.258887e-06 {vdd} 7.358129e-06 {vdd} 7.358329e-06 0
+ )
vsel1 sel1 0 pwl(
+ 0 0 7.437602e-06 0 7.437802e-06 {vdd} 1.053704e-05 {vdd} 1.053724e-05 0
+ )
vsel2 sel2 0 pwl(
+ 0 0 1.061652e-05 0 1.061672e-05 {vdd} 1.371596e-05 {vdd} 1.371616e-05 0
+ )
vsel3 sel3 0 pwl(
+ 0 0 1.379543e-05 0 1.379563e-05 {vdd}
+ )
vactive0 active0 0 pwl(
+ 0 0 1.000300e-06 0 1.000500e-06 {vdd} 7.358129e-06 {vdd} 7.358329e-06 0
+ )
vactive1 active1 0 pwl(
+ 0 0 1.000300e-06 0 1.000500e-06 {vdd} 4.179214e-06 {vdd} 4.179414e-06 0 6.086563e-06 0
+ 6.086763e-06 {vdd} 1.053704e-05 {vdd} 1.053724e-05 0
+ )
vactive2 active2 0 pwl(
+ 0 0 1.000300e-06 0 1.000500e-06 {vdd} 4.179214e-06 {vdd} 4.179414e-06 0 9.265477e-06 0
+ 9.265677e-06 {vdd} 1.371596e-05 {vdd} 1.371616e-05 0
+ )
vactive3 active3 0 pwl(
+ 0 0 1.000300e-06 0 1.000500e-06 {vdd} 4.179214e-06 {vdd} 4.179414e-06 0 1.244439e-05 0
+ 1.244459e-05 {vdd}
+ )
vrefresh refresh 0 pwl(
+ 0 0 1.079773e-06 0 1.079973e-06 {vdd} 1.159246e-06 {vdd} 1.159446e-06 0 1.397664e-06 0
+ 1.397864e-06 {vdd} 1.477137e-06 {vdd} 1.477337e-06 0 1.715556e-06 0 1.715756e-06 {vdd}
+ 1.795029e-06 {vdd} 1.795229e-06 0 2.033447e-06 0 2.033647e-06 {vdd} 2.112920e-06 {vdd}
+ 2.113120e-06 0 2.351339e-06 0 2.351539e-06 {vdd} 2.430811e-06 {vdd} 2.431011e-06 0
+ 2.669230e-06 0 2.669430e-06 {vdd} 2.748703e-06 {vdd} 2.748903e-06 0 2.987121e-06 0
+ 2.987321e-06 {vdd} 3.066594e-06 {vdd} 3.066794e-06 0 3.305013e-06 0 3.305213e-06 {vdd}
+ 3.384486e-06 {vdd} 3.384686e-06 0 3.622904e-06 0 3.623104e-06 {vdd} 3.702377e-06 {vdd}
+ 3.702577e-06 0
+ )
vtransfer transfer 0 pwl(
+ 0 0 1.238719e-06 0 1.238919e-06 {vdd} 1.318191e-06 {vdd} 1.318391e-06 0 1.556610e-06 0
+ 1.556810e-06 {vdd} 1.636083e-06 {vdd} 1.636283e-06 0 1.874501e-06 0 1.874701e-06 {vdd}
+ 1.953974e-06 {vdd} 1.954174e-06 0 2.192393e-06 0 2.192593e-06 {vdd} 2.271866e-06 {vdd}
+ 2.272066e-06 0 2.510284e-06 0 2.510484e-06 {vdd} 2.589757e-06 {vdd} 2.589957e-06 0
+ 2.828176e-06 0 2.828376e-06 {vdd} 2.907649e-06 {vdd} 2.907849e-06 0 3.146067e-06 0
+ 3.146267e-06 {vdd} 3.225540e-06 {vdd} 3.225740e-06 0 3.463959e-06 0 3.464159e-06 {vdd}
+ 3.543432e-06 {vdd} 3.543632e-06 0 4.338160e-06 0 4.338360e-06 {vdd}
+ )
vmod_reset mod_reset 0 pwl(
+ 0 0 1.000300e-06 0 1.000500e-06 {vdd} 4.814997e-06 {vdd} 4.815197e-06 0 7.358129e-06 0
+ 7.358329e-06 {vdd} 7.993912e-06 {vdd} 7.994112e-06 0 1.053704e-05 0 1.053724e-05 {vdd}
+ 1.117283e-05 {vdd} 1.117303e-05 0 1.371596e-05 0 1.371616e-05 {vdd} 1.435174e-05 {vdd}
+ 1.435194e-05 0
+ )
