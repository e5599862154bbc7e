Bias noise difference: full scale 5 nA over mid code 3 nA leaves 4 nA

* stand-in circuit, so that the control block has a plot
v1 a 0 1
r1 a 0 1k

.control
op
set full = 5
set mid = 3

* take the common term from 20 Hz to 20 kHz as the full-scale power less the mid-code one
* Units' own noise is the same at both codes, and the bias noise cancels at mid code.
let full_na = $full
let mid_na = $mid
if full_na <= mid_na
  echo "error: the full-scale noise $&full_na nA is not above the mid-code noise $&mid_na nA"
  quit 1
end
let bias_noise_fs_na = sqrt(full_na^2 - mid_na^2)
print full_na mid_na bias_noise_fs_na
.endc

.end
