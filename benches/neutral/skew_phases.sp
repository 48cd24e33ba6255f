* Skew phases: two test-length frames, modulator not clocked
* Typed out by scripts/phases.py; edit that script, not this file.
.param phases_end=3.278914e-05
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
.param sample_instant_1=1.991484e-05
.param hold_start_1=2.007379e-05
.param conversion_start_1_0=2.070927e-05
.param slot_end_1_0=2.321266e-05
.param conversion_start_1_1=2.388818e-05
.param slot_end_1_1=2.639158e-05
.param conversion_start_1_2=2.706710e-05
.param slot_end_1_2=2.957049e-05
.param conversion_start_1_3=3.024601e-05
.param slot_end_1_3=3.274941e-05
vsample sample 0 pwl(
+ 0 0 1.079773e-06 0 1.079973e-06 {vdd} 4.099742e-06 {vdd} 4.099942e-06 0 1.697434e-05 0
+ 1.697454e-05 {vdd} 1.999431e-05 {vdd} 1.999451e-05 0
+ )
vfeedback feedback 0 pwl(
+ 0 0 1.079773e-06 0 1.079973e-06 {vdd} 4.020269e-06 {vdd} 4.020469e-06 0 1.697434e-05 0
+ 1.697454e-05 {vdd} 1.991484e-05 {vdd} 1.991504e-05 0
+ )
vhold hold 0 pwl(
+ 0 0 4.179214e-06 0 4.179414e-06 {vdd} 1.689487e-05 {vdd} 1.689507e-05 0 2.007379e-05 0
+ 2.007399e-05 {vdd}
+ )
vsel0 sel0 0 pwl(
+ 0 0 4.258687e-06 0 4.258887e-06 {vdd} 7.358129e-06 {vdd} 7.358329e-06 0 2.015326e-05 0
+ 2.015346e-05 {vdd} 2.325270e-05 {vdd} 2.325290e-05 0
+ )
vsel1 sel1 0 pwl(
+ 0 0 7.437602e-06 0 7.437802e-06 {vdd} 1.053704e-05 {vdd} 1.053724e-05 0 2.333217e-05 0
+ 2.333237e-05 {vdd} 2.643162e-05 {vdd} 2.643182e-05 0
+ )
vsel2 sel2 0 pwl(
+ 0 0 1.061652e-05 0 1.061672e-05 {vdd} 1.371596e-05 {vdd} 1.371616e-05 0 2.651109e-05 0
+ 2.651129e-05 {vdd} 2.961053e-05 {vdd} 2.961073e-05 0
+ )
vsel3 sel3 0 pwl(
+ 0 0 1.379543e-05 0 1.379563e-05 {vdd} 1.689487e-05 {vdd} 1.689507e-05 0 2.969000e-05 0
+ 2.969020e-05 {vdd}
+ )
vactive0 active0 0 pwl(
+ 0 0 1.000300e-06 0 1.000500e-06 {vdd} 7.358129e-06 {vdd} 7.358329e-06 0 1.689487e-05 0
+ 1.689507e-05 {vdd} 2.325270e-05 {vdd} 2.325290e-05 0
+ )
vactive1 active1 0 pwl(
+ 0 0 1.000300e-06 0 1.000500e-06 {vdd} 4.179214e-06 {vdd} 4.179414e-06 0 6.086563e-06 0
+ 6.086763e-06 {vdd} 1.053704e-05 {vdd} 1.053724e-05 0 1.689487e-05 0 1.689507e-05 {vdd}
+ 2.007379e-05 {vdd} 2.007399e-05 0 2.198113e-05 0 2.198133e-05 {vdd} 2.643162e-05 {vdd}
+ 2.643182e-05 0
+ )
vactive2 active2 0 pwl(
+ 0 0 1.000300e-06 0 1.000500e-06 {vdd} 4.179214e-06 {vdd} 4.179414e-06 0 9.265477e-06 0
+ 9.265677e-06 {vdd} 1.371596e-05 {vdd} 1.371616e-05 0 1.689487e-05 0 1.689507e-05 {vdd}
+ 2.007379e-05 {vdd} 2.007399e-05 0 2.516005e-05 0 2.516025e-05 {vdd} 2.961053e-05 {vdd}
+ 2.961073e-05 0
+ )
vactive3 active3 0 pwl(
+ 0 0 1.000300e-06 0 1.000500e-06 {vdd} 4.179214e-06 {vdd} 4.179414e-06 0 1.244439e-05 0
+ 1.244459e-05 {vdd} 2.007379e-05 {vdd} 2.007399e-05 0 2.833896e-05 0 2.833916e-05 {vdd}
+ )
vrefresh refresh 0 pwl(
+ 0 0 1.079773e-06 0 1.079973e-06 {vdd} 1.159246e-06 {vdd} 1.159446e-06 0 1.397664e-06 0
+ 1.397864e-06 {vdd} 1.477137e-06 {vdd} 1.477337e-06 0 1.715556e-06 0 1.715756e-06 {vdd}
+ 1.795029e-06 {vdd} 1.795229e-06 0 2.033447e-06 0 2.033647e-06 {vdd} 2.112920e-06 {vdd}
+ 2.113120e-06 0 2.351339e-06 0 2.351539e-06 {vdd} 2.430811e-06 {vdd} 2.431011e-06 0
+ 2.669230e-06 0 2.669430e-06 {vdd} 2.748703e-06 {vdd} 2.748903e-06 0 2.987121e-06 0
+ 2.987321e-06 {vdd} 3.066594e-06 {vdd} 3.066794e-06 0 3.305013e-06 0 3.305213e-06 {vdd}
+ 3.384486e-06 {vdd} 3.384686e-06 0 3.622904e-06 0 3.623104e-06 {vdd} 3.702377e-06 {vdd}
+ 3.702577e-06 0 1.697434e-05 0 1.697454e-05 {vdd} 1.705382e-05 {vdd} 1.705402e-05 0
+ 1.729224e-05 0 1.729244e-05 {vdd} 1.737171e-05 {vdd} 1.737191e-05 0 1.761013e-05 0
+ 1.761033e-05 {vdd} 1.768960e-05 {vdd} 1.768980e-05 0 1.792802e-05 0 1.792822e-05 {vdd}
+ 1.800749e-05 {vdd} 1.800769e-05 0 1.824591e-05 0 1.824611e-05 {vdd} 1.832538e-05 {vdd}
+ 1.832558e-05 0 1.856380e-05 0 1.856400e-05 {vdd} 1.864327e-05 {vdd} 1.864347e-05 0
+ 1.888169e-05 0 1.888189e-05 {vdd} 1.896117e-05 {vdd} 1.896137e-05 0 1.919958e-05 0
+ 1.919978e-05 {vdd} 1.927906e-05 {vdd} 1.927926e-05 0 1.951748e-05 0 1.951768e-05 {vdd}
+ 1.959695e-05 {vdd} 1.959715e-05 0
+ )
vtransfer transfer 0 pwl(
+ 0 0 1.238719e-06 0 1.238919e-06 {vdd} 1.318191e-06 {vdd} 1.318391e-06 0 1.556610e-06 0
+ 1.556810e-06 {vdd} 1.636083e-06 {vdd} 1.636283e-06 0 1.874501e-06 0 1.874701e-06 {vdd}
+ 1.953974e-06 {vdd} 1.954174e-06 0 2.192393e-06 0 2.192593e-06 {vdd} 2.271866e-06 {vdd}
+ 2.272066e-06 0 2.510284e-06 0 2.510484e-06 {vdd} 2.589757e-06 {vdd} 2.589957e-06 0
+ 2.828176e-06 0 2.828376e-06 {vdd} 2.907649e-06 {vdd} 2.907849e-06 0 3.146067e-06 0
+ 3.146267e-06 {vdd} 3.225540e-06 {vdd} 3.225740e-06 0 3.463959e-06 0 3.464159e-06 {vdd}
+ 3.543432e-06 {vdd} 3.543632e-06 0 4.338160e-06 0 4.338360e-06 {vdd} 1.689487e-05 {vdd}
+ 1.689507e-05 0 1.713329e-05 0 1.713349e-05 {vdd} 1.721276e-05 {vdd} 1.721296e-05 0
+ 1.745118e-05 0 1.745138e-05 {vdd} 1.753065e-05 {vdd} 1.753085e-05 0 1.776907e-05 0
+ 1.776927e-05 {vdd} 1.784855e-05 {vdd} 1.784875e-05 0 1.808696e-05 0 1.808716e-05 {vdd}
+ 1.816644e-05 {vdd} 1.816664e-05 0 1.840486e-05 0 1.840506e-05 {vdd} 1.848433e-05 {vdd}
+ 1.848453e-05 0 1.872275e-05 0 1.872295e-05 {vdd} 1.880222e-05 {vdd} 1.880242e-05 0
+ 1.904064e-05 0 1.904084e-05 {vdd} 1.912011e-05 {vdd} 1.912031e-05 0 1.935853e-05 0
+ 1.935873e-05 {vdd} 1.943800e-05 {vdd} 1.943820e-05 0 2.023273e-05 0 2.023293e-05 {vdd}
+ )
vmod_reset mod_reset 0 pwl(
+ 0 0 1.000300e-06 0 1.000500e-06 {vdd} 4.814997e-06 {vdd} 4.815197e-06 0 7.358129e-06 0
+ 7.358329e-06 {vdd} 7.993912e-06 {vdd} 7.994112e-06 0 1.053704e-05 0 1.053724e-05 {vdd}
+ 1.117283e-05 {vdd} 1.117303e-05 0 1.371596e-05 0 1.371616e-05 {vdd} 1.435174e-05 {vdd}
+ 1.435194e-05 0 1.689487e-05 0 1.689507e-05 {vdd} 2.070957e-05 {vdd} 2.070977e-05 0
+ 2.325270e-05 0 2.325290e-05 {vdd} 2.388848e-05 {vdd} 2.388868e-05 0 2.643162e-05 0
+ 2.643182e-05 {vdd} 2.706740e-05 {vdd} 2.706760e-05 0 2.961053e-05 0 2.961073e-05 {vdd}
+ 3.024631e-05 {vdd} 3.024651e-05 0
+ )
