| A small file in the form that pitar.ibis writes, which the reader takes. Every other
| case here differs from it in one place.
[IBIS Ver]      5.1
[File Name]     minimal.ibs
[File Rev]      1.0
[Component]     small
[Manufacturer]  PITAR
[Package]
| variable          typ         min         max
R_pkg                 0           0           0
L_pkg                 0           0           0
C_pkg                 0           0           0
[Pin]  signal_name  model_name
tx     TX           small_tx
vss    VSS          GND
[Model]         small_tx
Model_type      Output
C_comp            250f        280f        240f
[Voltage Range]   1.2        1.14        1.26
[Temperature Range] 25        125         -40
[Pulldown]
     -1.2        -24m        -20m        -28m
        0           0           0           0
      1.2         24m         20m         28m
      2.4         28m         24m         32m
[Pullup]
     -1.2         24m         20m         28m
        0           0           0           0
      1.2        -24m        -20m        -28m
      2.4        -28m        -24m        -32m
[GND Clamp]
     -1.2        -40m        -50m        -30m
        0           0           0           0
      2.4           0           0           0
[POWER Clamp]
     -1.2         30m         40m         20m
        0           0           0           0
      2.4           0           0           0
[Ramp]
dV/dt_r   360m/30p    340m/50p    380m/20p
dV/dt_f   360m/30p    340m/50p    380m/20p
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
        0           0           0           0
     100p        300m        280m        320m
     200p        600m        570m        630m
[Rising Waveform]
R_fixture = 50
V_fixture = 1.2
V_fixture_min = 1.14
V_fixture_max = 1.26
        0        600m        570m        630m
     100p        900m        855m        945m
     200p         1.2        1.14        1.26
[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
        0        600m        570m        630m
     100p        300m        280m        320m
     200p           0           0           0
[Falling Waveform]
R_fixture = 50
V_fixture = 1.2
V_fixture_min = 1.14
V_fixture_max = 1.26
        0         1.2        1.14        1.26
     100p        900m        855m        945m
     200p        600m        570m        630m
[End]
