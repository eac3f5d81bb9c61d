* Lumped tank inductor

* 8 nH with 12.3 ohm in series gives Q = 10 at 2.45 GHz. The kit has no
* inductor model and Magic extracts no inductance, so the coil stays lumped
* and outside the drawn core.
.subckt inductor ind_p ind_n
L1 ind_p series 8n
R1 series ind_n 12.3
.ends inductor
