* LONG FORM
* make characterise runs it, outside CI.
.param transient_reltol = 1e-6
.param twotone_step = 0.25p
.param powerdown_step = 0.5p
.csparam transient_reltol = {transient_reltol}
.csparam twotone_step = {twotone_step}
.csparam powerdown_step = {powerdown_step}
