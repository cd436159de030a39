* Pad, bond wire, package and load

* One output leg: pad, bond wire (Q = 25 at 4 GHz), package pin, then 50 ohms
.subckt pad_load pad load
Cpad pad 0 0.25p
Rbond pad bond 1.0
Lbond bond load 1.0n
Cpin load 0 0.3p
Rterm load 0 50
.ends pad_load
