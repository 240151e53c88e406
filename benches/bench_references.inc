* references of the plan's bench environment, 20 ohm and 10 nF at the pins
* The converter deck reads i(Vrefp_src) and i(Vrefn_src) for the power.
Vrefp_src refp_src 0 1.5
Vrefn_src refn_src 0 0.3
Rrefp refp_src vrefp 20
Rrefn refn_src vrefn 20
Crefp vrefp 0 10n
Crefn vrefn 0 10n
