.subckt resco_ind_hi a b ct

* HALVES
la a na 5n       $ 10 nH differential
ra na ct 9.58    $ Q 8 at 2.44 GHz
lb b nb 5n
rb nb ct 9.58

* WINDING
cab a b 10f
ca a ct 8f
cb b ct 8f
.ends resco_ind_hi
