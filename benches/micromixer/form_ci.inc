* CI FORM
* signoff/micromixer.toml includes this form unless a run sets form=long. The mode-change transients
* run at a looser reltol, and the twotone and powerdown benches at a longer step.
* doc/studies/ci-forms.md compares the figures of the two forms.
.param transient_reltol = 1e-4
.param twotone_step = 0.5p
.param powerdown_step = 1p
.csparam transient_reltol = {transient_reltol}
.csparam twotone_step = {twotone_step}
.csparam powerdown_step = {powerdown_step}
