* tolfuse sense amplifier, input offset in a verify read

* The latch is fed as in a verify read: INP from BL and INN from REF, each
* through the bitline's resistance and wire capacitance. Each trial clears the
* held inputs, closes the switches for the development time, opens them,
* fires SAE and latches DOUT. The offset is the input difference at which
* DOUT flips, bisected over one mismatch sample.
.param vcm=0.25 t_dev=15n t_gap=2.2n r_source=8.7k c_line=40f
.csparam vcm_level={vcm} vccd_level={vccd}
.param t_on=2n t_off={t_on + t_dev} t_sae={t_off + t_gap} t_stop={t_sae + 8n}
.csparam t_stop={t_stop}

* supplies
vv2v v2v_source 0 {v2v}
rv2v v2v_source v2v 50
vvccd vccd 0 {vccd}

* inputs
vinp inp_source 0 {vcm}
rinp inp_source bl {r_source}
cinp bl 0 {c_line}
vinn inn_source 0 {vcm}
rblb inn_source blb {r_source}
cblb blb 0 {c_line}
rref inn_source ref {r_source}
cref ref 0 {c_line}

* verify timing, 1 ns edges centred on each event
vdis dis 0 pwl(0 {v2v} {t_on - 0.5n} {v2v} {t_on + 0.5n} 0)
vswn swn 0 0
vsw1 sw1 0 pwl(0 0 {t_on - 0.5n} 0 {t_on + 0.5n} {v2v} {t_off - 0.5n} {v2v} {t_off + 0.5n} 0)
vsae sae 0 pwl(0 0 {t_sae - 0.5n} 0 {t_sae + 0.5n} {v2v})
vdlat dlat 0 pwl(0 0 {t_sae + 1.9n} 0 {t_sae + 2.9n} {v2v} {t_sae + 4.3n} {v2v} {t_sae + 5.3n} 0)

xsa bl blb ref swn sw1 0 sae dis dlat dout v2v vccd 0 tolfuse_sa
cdout dout 0 20f

.control
let low = -0.06
let high = 0.06
let test = 0
let decision = 0
let broken = 0
let level = 0
let step = 0
save dout

* ends of the range first, then 14 halvings
while step lt 16
  if step eq 0
    let test = low
  end
  if step eq 1
    let test = high
  end
  if step gt 1
    let test = (low + high) / 2
  end
  let level = vcm_level + test / 2
  alter vinp dc = $&level
  let level = vcm_level - test / 2
  alter vinn dc = $&level
  tran 50p $&t_stop 0 0.2n
  let decision = v(dout)[length(v(dout)) - 1] gt vccd_level / 2
  if step eq 0
    if decision eq 1
      let broken = 1
    end
  end
  if step eq 1
    if decision eq 0
      let broken = 1
    end
  end
  if step gt 1
    if decision eq 1
      let high = test
    else
      let low = test
    end
  end
  let step = step + 1
end

* An undecided search prints no figure and ends the run with an error.
if broken eq 1
  echo "sa: error: both ends of the range give the same decision"
  quit 1
end
let offset_mv = (low + high) / 2 * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
