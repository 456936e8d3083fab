Output IM3 and noise over input level, from the model
=====================================================

Made by ``python3 benches/model_records.py linearity --runs build/records --workdir build/records --jobs 3 --output doc/records/linearity.rst``, from the Verilog-A model (model/ai.va). The model's parameters at each corner come from the model bench run ``signoff sim signoff/biequad_trim.toml model --corner CORNER --out build/records/model_CORNER``, which fits them on resonator A of the extracted core through the macro's bias and DACs. The input transconductor, buffer and bias of the model filter are transistors.

The model's noise current and cubic loss are fitted at the codes of the transistor trim at that corner (the model bench's noise run and its ring-down of resonator A from 100 to 200 mV), and the model filter is trimmed here by the same program. The two tones are 398 and 402 MHz, as in the dr bench, whose window and products this record uses.

tt (1.2 V, 27 C): codes 28 and 25, output noise 1164.2 uV rms from 389.89 to 409.45 MHz

Output per tone at -40 dBc: -30.0 dBV peak, dynamic range 25.7 dB.

=============== ================ ========= =========
Input, mV/tone  Output, dBV peak IM3, dBc  SNR, dB
=============== ================ ========= =========
           3.00            -49.2     -77.8       6.5
           4.56            -45.5     -70.8      10.1
           6.93            -41.9     -63.6      13.8
          10.53            -38.3     -56.4      17.4
          16.01            -34.7     -49.3      21.0
          24.33            -31.1     -42.3      24.5
          36.99            -27.7     -35.4      28.0
          56.21            -24.4     -29.2      31.3
          85.44            -21.5     -23.9      34.1
         129.86            -19.1     -19.9      36.5
         197.38            -17.3     -17.2      38.4
         300.00            -16.0     -15.3      39.7
=============== ================ ========= =========

ss (1.08 V, 0 C): codes 60 and 21, output noise 1011.2 uV rms from 389.66 to 410.99 MHz

Output per tone at -40 dBc: -30.2 dBV peak, dynamic range 26.7 dB.

=============== ================ ========= =========
Input, mV/tone  Output, dBV peak IM3, dBc  SNR, dB
=============== ================ ========= =========
           3.00            -50.9     -81.5       6.0
           4.56            -47.3     -74.2       9.6
           6.93            -43.6     -66.9      13.3
          10.53            -40.0     -59.7      16.9
          16.01            -36.4     -52.4      20.5
          24.33            -32.8     -45.3      24.1
          36.99            -29.3     -38.2      27.6
          56.21            -26.0     -31.6      30.9
          85.44            -22.9     -25.9      34.0
         129.86            -20.4     -21.3      36.5
         197.38            -18.4     -18.0      38.5
         300.00            -16.9     -15.6      40.0
=============== ================ ========= =========

ff (1.32 V, 0 C): codes 8 and 21, output noise 1153.8 uV rms from 392.06 to 410.24 MHz

Output per tone at -40 dBc: -28.5 dBV peak, dynamic range 27.2 dB.

=============== ================ ========= =========
Input, mV/tone  Output, dBV peak IM3, dBc  SNR, dB
=============== ================ ========= =========
           3.00            -47.9     -78.9       7.9
           4.56            -44.3     -71.5      11.5
           6.93            -40.6     -64.1      15.1
          10.53            -37.0     -56.9      18.7
          16.01            -33.4     -49.7      22.3
          24.33            -29.8     -42.6      25.9
          36.99            -26.4     -35.8      29.4
          56.21            -23.1     -29.5      32.6
          85.44            -20.2     -24.2      35.5
         129.86            -17.9     -20.0      37.9
         197.38            -16.1     -17.1      39.7
         300.00            -14.7     -15.1      41.0
=============== ================ ========= =========
