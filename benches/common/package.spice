* package: bond wire 1.0 nH with 0.3 ohm, pad and ESD 150 fF
.subckt package PORT PAD
lbond PORT wire 1n
rbond wire PAD 0.3
cpad PAD 0 150f
.ends package
