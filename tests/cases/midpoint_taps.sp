* ideal ladder taps and midpoints for the midpoint deck's tests, each midpoint with its own offset
vin vin 0 0.2
vref vref 0 0.2
vl5 l5 0 0.172
vl6 l6 0 0.176
vl7 l7 0 0.180
vl8 l8 0 0.184
vl9 l9 0 0.188
vl10 l10 0 0.192
vl11 l11 0 0.196
vl13 l13 0 0.204
vl14 l14 0 0.208
vl15 l15 0 0.212
vl16 l16 0 0.216
vl17 l17 0 0.220
vl18 l18 0 0.224
vl19 l19 0 0.228
.param offset5=0
.param offset6=0
.param offset7=0
.param offset8=0
.param offset9=0
.param offset10=0
.param offset11=0
.param offset12=0
.param offset13=0
.param offset14=0
.param offset15=0
.param offset16=0
.param offset17=0
.param offset18=0
bm5 m5 0 v={0.174 + offset5}
bm6 m6 0 v={0.178 + offset6}
bm7 m7 0 v={0.182 + offset7}
bm8 m8 0 v={0.186 + offset8}
bm9 m9 0 v={0.190 + offset9}
bm10 m10 0 v={0.194 + offset10}
bm11 m11 0 v={0.198 + offset11}
bm12 m12 0 v={0.202 + offset12}
bm13 m13 0 v={0.206 + offset13}
bm14 m14 0 v={0.210 + offset14}
bm15 m15 0 v={0.214 + offset15}
bm16 m16 0 v={0.218 + offset16}
bm17 m17 0 v={0.222 + offset17}
bm18 m18 0 v={0.226 + offset18}
