* one device of each polarity at a table grid point, op, ac and noise
vgn gn 0 {vgs}
vdn dx 0 {vds}
vsense dx dn 0
vbn bn 0 {-vsb}
xn dn gn 0 bn sg13_lv_nmos w=2u l={length} ng=1
hn outn 0 vsense 1

vgp gp 0 {-vgs}
vdp dpx 0 {-vds}
vsensep dpx dp 0
vbp bp 0 {vsb}
xp dp gp 0 bp sg13_lv_pmos w=2u l={length} ng=1
hp outp 0 vsensep 1

.control
op
foreach kind n p
  let {$kind}_ids = abs(@n.x{$kind}.nsg13_lv_{$kind}mos[ids])
  let {$kind}_gm = @n.x{$kind}.nsg13_lv_{$kind}mos[gm]
  let {$kind}_gds = @n.x{$kind}.nsg13_lv_{$kind}mos[gds]
  let {$kind}_cgg = @n.x{$kind}.nsg13_lv_{$kind}mos[cgg] + @n.x{$kind}.nsg13_lv_{$kind}mos[cgsol] + @n.x{$kind}.nsg13_lv_{$kind}mos[cgdol]
  let {$kind}_sid = @n.x{$kind}.nsg13_lv_{$kind}mos[sid]
  let {$kind}_sfl = @n.x{$kind}.nsg13_lv_{$kind}mos[sfl]
  print {$kind}_ids {$kind}_gm {$kind}_gds {$kind}_cgg {$kind}_sid {$kind}_sfl
end

* current gain at 10 MHz, far below fT, extrapolated at -20 dB/decade
alter vgn ac=1
alter vgp ac=1
ac lin 1 10meg 10meg
let n_ft_ac = abs(i(vsense)/i(vgn))*10e6
let p_ft_ac = abs(i(vsensep)/i(vgp))*10e6
print n_ft_ac p_ft_ac

* short-circuit drain-current noise at 1 Hz and 10 MHz
noise v(outn) vgn dec 1 1 1g
noise v(outp) vgp dec 1 1 1g
let n_noise_1 = noise1.onoise_spectrum[0]^2
let n_noise_10m = noise1.onoise_spectrum[7]^2
let p_noise_1 = noise3.onoise_spectrum[0]^2
let p_noise_10m = noise3.onoise_spectrum[7]^2
print n_noise_1 n_noise_10m p_noise_1 p_noise_10m
.endc
.end
