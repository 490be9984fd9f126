.subckt latch sup a b
bna na 0 v=v(sup)/2*(1+tanh(-20*(v(b)-v(sup)/2)))
bnb nb 0 v=v(sup)/2*(1+tanh(-20*(v(a)-v(sup)/2)))
ra na a 100k
rb nb b 100k
ca a 0 1p
cb b 0 10p
.ends latch
