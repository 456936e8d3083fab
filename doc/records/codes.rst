Centre over the codes, from the model
=====================================

Made by ``python3 benches/model_records.py codes --runs build/records --workdir build/records --jobs 3 --output doc/records/codes.rst``, from the Verilog-A model (model/ai.va). The model's parameters at each corner come from the model bench run ``signoff sim signoff/biequad_trim.toml model --corner CORNER --out build/records/model_CORNER``, which fits them on resonator A of the extracted core through the macro's bias and DACs. The input transconductor, buffer and bias of the model filter are transistors.

tt (1.2 V, 27 C), Q code 25 (the model's trim; transistor centres where the transistor trim measured that pair of codes)

==== ========== ================ ==========
Code Model, MHz Transistors, MHz Difference
==== ========== ================ ==========
   0     335.51
   1     338.01
   2     340.52
   3     342.99
   4     345.45
   5     347.90
   6     350.30
   7     352.71
   8     355.10
   9     357.46
  10     359.81
  11     362.16
  12     364.46
  13     366.76
  14     369.06
  15     371.33
  16     373.58
  17     375.82
  18     378.04
  19     380.25
  20     382.45
  21     384.64
  22     386.81
  23     388.97
  24     391.11
  25     393.24
  26     395.35
  27     397.46          398.668    -0.30 %
  28     399.55         400.7718    -0.31 %
  29     401.63
  30     403.70
  31     405.75
  32     407.80
  33     409.84
  34     411.86
  35     413.87
  36     415.88
  37     417.87
  38     419.85
  39     421.82
  40     423.78
  41     425.73
  42     427.67
  43     429.59
  44     431.51
  45     433.42
  46     435.32
  47     437.22
  48     439.10
  49     440.97
  50     442.82
  51     444.67
  52     446.53
  53     448.37
  54     450.20
  55     452.02
  56     453.82
  57     455.63
  58     457.43
  59     459.22
  60     460.99
  61     462.77
  62     464.53
  63     466.28
==== ========== ================ ==========

ss (1.08 V, 0 C), Q code 21 (the model's trim; transistor centres where the transistor trim measured that pair of codes)

==== ========== ================ ==========
Code Model, MHz Transistors, MHz Difference
==== ========== ================ ==========
   0     287.37
   1     289.65
   2     291.91
   3     294.16
   4     296.39
   5     298.60
   6     300.79
   7     302.96
   8     305.11
   9     307.25
  10     309.38
  11     311.48
  12     313.57
  13     315.65
  14     317.71
  15     319.76
  16     321.80
  17     323.82
  18     325.82
  19     327.82
  20     329.80
  21     331.77
  22     333.72
  23     335.67
  24     337.59
  25     339.51
  26     341.41
  27     343.29
  28     345.18
  29     347.05
  30     348.91
  31     350.75
  32     352.58
  33     354.41
  34     356.23
  35     358.04
  36     359.83
  37     361.61
  38     363.39
  39     365.15
  40     366.90
  41     368.65
  42     370.39
  43     372.11
  44     373.83
  45     375.55
  46     377.24
  47     378.93
  48     380.62
  49     382.29
  50     383.96
  51     385.62
  52     387.26
  53     388.91
  54     390.54
  55     392.17
  56     393.79
  57     395.39
  58     397.00
  59     398.59
  60     400.19
  61     401.76
  62     403.34
  63     404.91
==== ========== ================ ==========

ff (1.32 V, 0 C), Q code 21 (the model's trim; transistor centres where the transistor trim measured that pair of codes)

==== ========== ================ ==========
Code Model, MHz Transistors, MHz Difference
==== ========== ================ ==========
   0     379.25
   1     382.05
   2     384.82
   3     387.57
   4     390.32
   5     393.04
   6     395.72
   7     398.40         398.6929    -0.07 %
   8     401.05
   9     403.70
  10     406.31
  11     408.91
  12     411.50
  13     414.06
  14     416.61
  15     419.14
  16     421.65
  17     424.15
  18     426.62
  19     429.10
  20     431.54
  21     433.99
  22     436.41
  23     438.81
  24     441.20
  25     443.58
  26     445.94
  27     448.29
  28     450.63
  29     452.95
  30     455.26
  31     457.56
  32     459.85
  33     462.12
  34     464.38
  35     466.62
  36     468.86
  37     471.09
  38     473.30
  39     475.50
  40     477.68
  41     479.86
  42     482.04
  43     484.19
  44     486.34
  45     488.47
  46     490.60
  47     492.72
  48     494.82
  49     496.91
  50     498.99
  51     501.07
  52     503.13
  53     505.19
  54     507.23
  55     509.27
  56     511.30
  57     513.32
  58     515.33
  59     517.33
  60     519.33
  61     521.31
  62     523.29
  63     525.26
==== ========== ================ ==========
