.subckt latch vin a b
bna na 0 v=v(vin)/2*(1+tanh(-20*(v(b)-v(vin)/2)))
bnb nb 0 v=v(vin)/2*(1+tanh(-20*(v(a)-v(vin)/2)))
ra na a 100k
rb nb b 100k
ca a 0 1p
cb b 0 10p
.ends latch
