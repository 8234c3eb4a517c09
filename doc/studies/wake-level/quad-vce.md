<!-- Written by studies/wake-level/wake_level.py; run `make -C studies/wake-level`. -->

| corner | VCC (V) | running VLO (V) | quad VCE at running VLO (V) | Q1 VCE at running VLO (V) | quad VCE at VLO - 0.45 V (V) | Q1 VCE at VLO - 0.45 V (V) |
|---|---|---|---|---|---|---|
| tt | 3.3 | 2.616 | 1.403 | 1.141 | 1.852 | 0.692 |
| slow_hot | 3 | 2.371 | 1.242 | 1.114 | 1.690 | 0.665 |
| fast_cold | 3.3 | 2.733 | 1.357 | 1.117 | 1.806 | 0.667 |
| fast_hot | 3.3 | 2.438 | 1.461 | 1.222 | 1.908 | 0.774 |
| slow_cold | 3 | 2.727 | 1.070 | 1.087 | 1.520 | 0.637 |
