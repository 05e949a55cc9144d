.subckt resco_ind_lo a b ct

* HALVES
la a na 5n       $ 10 nH differential
ra na ct 2.545   $ Q 10 at 810 MHz
lb b nb 5n
rb nb ct 2.545

* WINDING
cab a b 30f
ca a ct 20f
cb b ct 20f
.ends resco_ind_lo
