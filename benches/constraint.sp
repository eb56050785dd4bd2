* @TITLE@ of @CELL@ under @CRITERION@
.lib @MODELS@ tt
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-5 trtol=1
* Times are in ps. D moves to the level to be captured at t1 - lead and back at t1 + back,
* and t1 is the 50% time of the sampling edge, the clock's rise or a latch's closing edge.
.param lead=1000 back=1e6 t1=2000 rc=16.6667 rd=16.6667
xdut @CONNECT@ @CELL@
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 @VDD@
vvpwr vpwr 0 @VDD@
@SIDES@
vclk @CLOCKPIN@ 0 pwl(0 @BEFORE@ @PRIMING@ {(t1-rc/2)*1e-12} @BEFORE@ {(t1+rc/2)*1e-12} @AFTER@)
vdata @DATAPIN@ 0 pwl(0 @OLD@ {(t1-lead-rd/2)*1e-12} @OLD@ {(t1-lead+rd/2)*1e-12} @NEW@ {(t1+back-rd/2)*1e-12} @NEW@ {(t1+back+rd/2)*1e-12} @OLD@)
cload @OUTPIN@ 0 @LOADFF@f
.control
set num_threads=1
* each vector ends in an unused 0, since compose makes a lone value a scalar that cannot be indexed
compose rc values @RC@ 0
compose rd values @RD@ 0
compose big values @BIG@ 0
compose window values @WINDOW@ 0
compose guess values @GUESS@ 0
compose half values @HALF@ 0
compose stopwidth values @WIDTH@ 0
compose along values @ALONG@ 0
compose tasks values @TASKS@ 0
compose chain values @CHAIN@ 0
let lastresult = vector(@NTASKS@ + 1)
let lastgood = vector(@NTASKS@ + 1) * 0
let earlierresult = vector(@NTASKS@ + 1)
let earliergood = vector(@NTASKS@ + 1) * 0
let lastalong = vector(@NTASKS@ + 1)
let earlieralong = vector(@NTASKS@ + 1)
compose offsets values @OFFSETS@ 0
let points = @POINTS@
let ntasks = @NTASKS@
let listed = @LISTED@
let pushout = @PUSHOUT@
let fraction = @FRACTION@
let flatness = @FLATNESS@
let tolerance = 0
let mostprobes = @MOSTPROBES@
let mostwidenings = @MOSTWIDENINGS@
let old = @OLD@
let new = @NEW@
let settle = @VSETTLE@
let latch = @LATCH@
* state, made before the first analysis so that every plot sees it
let p = 0
let t = 0
let n = 0
let m = 0
let j = 0
let task = 0
let x = 0
let low = 0
let high = 0
let lowoutcome = 0
let highoutcome = 0
let lowf = 0
let highf = 0
let phase = 0
let side = 0
let probes = 0
let widenings = 0
let status = 0
let outcome = 0
let f = 0
let delay = 0
let width = 0
let next = 0
let rcp = 0
let rdp = 0
let bigp = 0
let leadv = 0
let backv = 0
let t1v = 0
let startat = 0
let fromat = 0
let originv = 0
let endat = 0
let stopat = 0
let stopv = 0
let floor = 0
let reference = 0
let confirm = 0
let limit = 0
let flat = 0
let centre = 0
let span = 0
save @OUTPIN@
while p < points
  let rcp = rc[p]
  let rdp = rd[p]
  let bigp = big[p]
  alterparam rc = $&rcp
  alterparam rd = $&rdp
  let flat = 0
  let limit = 1e9
  let span = window[p]
  let t = 0
  while t < ntasks
    let task = tasks[t]
    let n = p * ntasks + t
    let probes = 0
    let widenings = 0
    let side = 0
    let status = -1
    let j = 0
    * tasks: 0 the reference pair, 1 a setup search, 2 a hold search, 3 and 4 listed setup and hold probes
    let floor = -1e9
    if task = 2 | task = 4
      * a hold probe's data pulse keeps its two ramps apart
      let floor = -bigp + 1
    end
    if task = 0
      let x = bigp
      let reference = 0
      let confirm = 0
    end
    if task = 1 | task = 2
      if flat = 0
        let status = 5
      end
      let tolerance = stopwidth[n]
      * A chained point starts from the previous point's result, which is its neighbour,
      * or from the line through the two previous results, in the coordinate along the chain.
      let centre = guess[n]
      if chain[n] = 1 & lastgood[t] = 1
        let centre = lastresult[t]
        if earliergood[t] = 1 & lastalong[t] <> earlieralong[t]
          let centre = lastresult[t] + (lastresult[t] - earlierresult[t]) * (along[p] - lastalong[t]) / (lastalong[t] - earlieralong[t])
        end
      end
      let low = centre - half[n]
      let high = centre + half[n]
      if low < floor
        let low = floor
      end
      let x = low
      let phase = 0
    end
    if task > 2
      let x = offsets[n * listed]
    end
    while status < 0
      * probe at offset x: Q is judged by its level before any crossing is read
      let leadv = x
      let backv = 1e6
      * a hold probe moves D its own ramp earlier than the reference, still in the flat region
      if task = 2 | task = 4
        let leadv = bigp + rdp
        let backv = x
      end
      let t1v = @CLOCKFLOOR@ + rcp / 2
      if @DATAFLOOR@ + leadv + rdp / 2 > t1v
        let t1v = @DATAFLOOR@ + leadv + rdp / 2
      end
      let startat = (t1v - rcp / 2) * 1e-12
      let endat = (t1v + rcp / 2 + span) * 1e-12
      let fromat = startat
      let originv = t1v
      * An open latch passes D on long before its closing edge, so Q's old level is read
      * before D moves and its delay is timed from D's edge.
      if latch = 1
        let fromat = (t1v - leadv - rdp / 2) * 1e-12
        let originv = t1v - leadv
      end
      let stopat = endat + 2e-12
      let stopv = stopat * 1e12
      * Some stop times end the run with a step too small at the stop time itself, 2 ps
      * after the last instant measured. The stop time is printed so that the run check
      * can tell that case from a failure inside the window.
      echo stoptime = $&stopv
      alterparam lead = $&leadv
      alterparam back = $&backv
      alterparam t1 = $&t1v
      reset
      tran @STEP@p $&stopat
      meas tran qstart find v(@OUTPIN@) at=$&fromat
      meas tran qend find v(@OUTPIN@) at=$&endat
      * a latch holds when Q keeps its stored level from the start of the closing edge on
      if latch = 1 & (task = 2 | task = 4)
        meas tran qkept @FARTHEST@ v(@OUTPIN@) from=$&startat to=$&endat
        let qend = qkept
      end
      let probes = probes + 1
      let f = 0
      let delay = 0
      if abs(qstart - old) > settle
        let outcome = -2
      else
        if abs(qend - new) < settle
          let outcome = 1
          if pushout = 1 | task = 0 | task > 2
            meas tran crossing when v(@OUTPIN@)=@VOUT@ cross=last from=$&fromat to=$&endat
            let delay = crossing * 1e12 - originv
            let f = delay - limit
            if pushout = 1 & f > 0
              let outcome = 0
            end
          end
        else
          let outcome = -1
        end
      end
      destroy all
      * the reference pair and listed probes take their offsets in turn
      if task = 0 | task > 2
        if task = 0
          if outcome < 1
            let status = 6
          else
            if j = 0
              let reference = delay
              let x = 2 * bigp
            else
              let confirm = delay
              let status = 0
              let limit = (1 + fraction) * reference
              * the searches' windows last the ramp and six measured flat delays
              let span = rcp + 6 * reference
              if abs(confirm - reference) <= flatness * abs(confirm)
                let flat = 1
              else
                let status = 5
              end
            end
          end
        else
          let m = n * listed + j
          echo outcome_$&m = $&outcome
          echo delay_$&m = $&delay
          if j + 1 < listed
            let x = offsets[m + 1]
          else
            let status = 0
          end
        end
        let j = j + 1
      else
        if outcome = -2
          let status = 4
        end
      end
      * the search: both ends, then widening, then secant or bisection inside the bracket
      if (task = 1 | task = 2) & status < 0
        let next = 0
        if phase = 0
          let lowoutcome = outcome
          let lowf = f
          let x = high
          let phase = 1
        else
          if phase = 2
            if outcome = 1
              let high = x
              let highoutcome = outcome
              let highf = f
              if side = 2 & lowoutcome = 0
                let lowf = lowf / 2
              end
              let side = 2
            else
              let low = x
              let lowoutcome = outcome
              let lowf = f
              if side = 1
                let highf = highf / 2
              end
              let side = 1
            end
            let next = 1
          else
            if phase = 1 | phase = 4
              let highoutcome = outcome
              let highf = f
            else
              let lowoutcome = outcome
              let lowf = f
            end
            let width = high - low
            if lowoutcome = 1 & highoutcome = 1
              if low <= floor | widenings >= mostwidenings
                let status = 1
              else
                let widenings = widenings + 1
                let high = low
                let highoutcome = lowoutcome
                let highf = lowf
                let low = low - 2 * width
                if low < floor
                  let low = floor
                end
                let x = low
                let phase = 3
              end
            else
              if lowoutcome < 1 & highoutcome < 1
                if widenings >= mostwidenings
                  let status = 1
                else
                  let widenings = widenings + 1
                  let low = high
                  let lowoutcome = highoutcome
                  let lowf = highf
                  let high = high + 2 * width
                  let x = high
                  let phase = 4
                end
              else
                if lowoutcome = 1
                  let status = 3
                else
                  let phase = 2
                  let next = 1
                end
              end
            end
          end
        end
        if next = 1
          if high - low <= tolerance
            let status = 0
          else
            if probes >= mostprobes
              let status = 2
            else
              let x = (low + high) / 2
              if pushout = 1 & lowoutcome = 0
                let x = high - highf * (high - low) / (highf - lowf)
              end
              if x < low + tolerance / 2
                let x = low + tolerance / 2
              end
              if x > high - tolerance / 2
                let x = high - tolerance / 2
              end
            end
          end
        end
        if status < 0 & probes >= mostprobes & next = 0
          let status = 2
        end
      end
    end
    if task = 0
      echo reference_$&n = $&reference
      echo confirm_$&n = $&confirm
      echo window_$&n = $&span
      echo status_$&n = $&status
    end
    if task = 1 | task = 2
      let earliergood[t] = lastgood[t]
      let earlierresult[t] = lastresult[t]
      let earlieralong[t] = lastalong[t]
      let lastgood[t] = 0
      if status = 0
        let lastgood[t] = 1
        let lastresult[t] = high
        let lastalong[t] = along[p]
      end
      echo status_$&n = $&status
      echo probes_$&n = $&probes
      echo widenings_$&n = $&widenings
      echo low_$&n = $&low
      echo high_$&n = $&high
      echo lowoutcome_$&n = $&lowoutcome
      echo highoutcome_$&n = $&highoutcome
    end
    let t = t + 1
  end
  let p = p + 1
end
quit 0
.endc
.end
