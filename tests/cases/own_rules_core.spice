* The cells of bench own
* core, extracted by Magic
.subckt core a b
Cw0 a b 8.9797e-16
.ends core
