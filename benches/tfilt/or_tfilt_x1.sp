* or_tfilt_x1 filter bench: widest rejected and narrowest passed pulse on A
* sg13g2_buf_1 drives A from an ideal source with 10 ps straight edges (0 to 100 %), and each width
* is taken at 50 % at the buffer's input. X carries 10 fF, the largest load the figures are claimed for.
* reject_ps: the widest pulse, high or low, that keeps X within 10 % of its rail (the lesser polarity)
* pass_ps: the narrowest pulse, high or low, that takes X past 90 % of the rail (the greater polarity)

xdrive a src vdd vss sg13g2_buf_1
xdut a x vdd vss or_tfilt_x1
cload x 0 10f
vsrc src 0 pwl(0 0 1 0)
vvdd vdd 0 {vdd}
vvss vss 0 0

.option method=gear reltol=1e-4

.control
* vectors made before the first run, so that destroy all keeps them
let rail = @vvdd[dc]
let edge = 10e-12
let quiet = 1e-9
let settle = 3e-9
let floor_ps = 20
let ceiling_ps = 2000
let step_limit = 24
let side = 0
let kind = 0
let rest = 0
let top = 0
let w = 0
let dev = 0
let hit = 0
let low = 0
let high = 0
let n = 0
let bad = 0
let ta = 0
let tb = 0
let tc = 0
let td = 0
let stop = 0
let reject = ceiling_ps
let pass = 0

* side 0 is a high pulse from 0 and side 1 a low pulse from the rail. Kind 0 searches the least
* width that moves X past 10 % of the rail, kind 1 the least that moves it past 90 %. Each pulse
* follows 1 ns at its rest level, longer than the delay line.
while side lt 2
  let rest = side * rail
  let top = rail - rest
  let kind = 0
  while kind lt 2
    let low = floor_ps
    let high = ceiling_ps
    let n = 0
    let w = low
    while n lt step_limit
      * pulse of w ps at 50 %, centred edges
      let ta = quiet - edge / 2
      let tb = quiet + edge / 2
      let tc = quiet + w * 1e-12 - edge / 2
      let td = quiet + w * 1e-12 + edge / 2
      let stop = td + settle
      alter @vsrc[pwl] = [ 0 $&rest $&ta $&rest $&tb $&top $&tc $&top $&td $&rest ]
      tran 1p $&stop 0 2p
      let dev = vecmax(abs(v(x) - rest)) / rail
      let hit = dev gt (0.1 + 0.8 * kind)
      destroy all
      echo @trial side $&side kind $&kind width $&w deviation $&dev hit $&hit
      let n = n + 1

      * bracket: the floor must miss, the ceiling must hit
      if n eq 1
        if hit
          let bad = 1
          break
        end
        let w = high
      else
        if n eq 2
          if hit eq 0
            let bad = 1
            break
          end
        else
          if hit
            let high = w
          else
            let low = w
          end
        end
        if high - low le 1
          break
        end
        let w = floor((low + high) / 2)
      end
    end

    if high - low gt 1
      let bad = 1
    end
    if bad
      echo @search failed side $&side kind $&kind steps $&n bracket $&low $&high
      break
    end
    echo @search side $&side kind $&kind steps $&n bracket $&low $&high
    if kind eq 0
      if low lt reject
        let reject = low
      end
    else
      if high gt pass
        let pass = high
      end
    end
    let kind = kind + 1
  end
  if bad
    break
  end
  let side = side + 1
end

* A search that cannot bracket or meets its step limit prints no figure, and the unknown vector
* stops the run with an ngspice error.
if bad
  echo @tfilt no figure
  let failed = search_failed
  quit 1
end
echo "reject_ps = $&reject"
echo "pass_ps = $&pass"
quit
.endc
.end
