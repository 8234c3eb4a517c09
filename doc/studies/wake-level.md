# VLO wake level against the quad

The wake-up revision of the plan (design review W1) holds VLO at a wake level about 0.45 V under its running value until node A is within 0.1 V of its running level. This study asks what that level does to the quad while Q1's current rises.

## Deck

`studies/wake-level` takes the block's running VLO and VCAS from an operating point of `blocks/micromixer/micromixer.spice` with PD low, then sweeps Q1's base from 0.8 V to 2.0 V on the RF stage and quad alone, with ideal sources on VLO, VCAS and Q1's base and the LO off. It does this once with VLO at its running level and once 0.45 V under it. A figure counts where Q1 carries more than 10 uA a unit, so the quad carries at least 15 uA a unit on its EB side.

`make -C studies/wake-level` runs all five corners and writes the table `doc/studies/wake-level/quad-vce.md`.

## Result

With VLO at its running level, the quad stays at or under 1.46 V and Q1 at or under 1.22 V over the whole sweep at every corner. With VLO 0.45 V under it, the quad reaches 1.69 V to 1.91 V at four corners and 1.52 V at slow_cold. So the quad exceeds the 1.6 V row from the first 10 uA a unit in Q1 until VLO rises, and a wake level that ends only once node A is within 0.1 V of its running level (Q1 near a third of its current) cannot hold the row.

The wake level was meant to keep Q1 under 1.6 V when it first conducts from a collector that the quad has peak-detected near VLO - 0.45 V. The block meets that case another way.

- Standing sinks of about 1 uA a unit on EA and EB keep the quad conducting, so EA and EB sit a VBE under the LO bases rather than at their peak.
- The precharge follower lifts node A to just under Q3's conduction, about one VBE of the PTAT core's one-unit device less a threshold difference, rather than to a fixed 0.5 V.
- VLO rises straight to its running level, boosted, and the loop is released by the VLO stack's current, a level, about 0.1 V under it.

With these, `signoff run signoff/micromixer.toml` meets the wake-up VCE row at tt (1.50 V) and slow_cold (1.32 V, on Q1) and misses it at fast_cold and fast_hot on the quad, for reasons that `doc/micromixer.md` gives and that a wake level would not mend.
