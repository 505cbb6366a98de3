psrr: front-end supply rejection at the NRZ average, differential integrator output referred to the input
.include ../spice/frontend.spice

* the row's state is the NRZ average: the two halves of each DAC sink are steered to opposite sides,
* so each integrator node sees one on-drain and one off-drain of half width, as in the running loop
* on average. The difference of the supply transfers at the two held codes, within 400 kHz of fs/2,
* is what the bitstream folds into the band, and is printed beside the row for range A. In range B a
* held code puts gm1 at the edge of its full scale, where the operating point's search failed at most
* mismatch samples, even in steps from the average
.param range_b=0
xfront vdda 0 inp inn vrefp vrefn range o2p o2n dpa dna dpb dnb frontend
vdda vdda 0 {vdd} ac 0
vrefp vrefp 0 0.85
vrefn vrefn 0 0.55

* the switches' gates and RANGE are driven as in the chip, by cmos inverters on vdda, so an on-gate
* carries vdda's ripple. Each switch driver is the comparator's last stage; the sources set the
* inverters' inputs, the inverse of the gate levels
xdrvpa dpa vdpa_in vdda switch_driver
xdrvna dna vdna_in vdda switch_driver
xdrvpb dpb vdpb_in vdda switch_driver
xdrvnb dnb vdnb_in vdda switch_driver
vdpa vdpa_in 0 0
vdna vdna_in 0 {vdd}
vdpb vdpb_in 0 {vdd}
vdnb vdnb_in 0 0
* RANGE from a minimum inverter on vdda, as the logic that drives the pin
XMRP range range_in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN range range_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vrange range_in 0 {(1 - range_b)*vdd}

.subckt switch_driver out in vdda
* the comparator's dac switch driver: drives the 30 ff switch gate
XMN out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice nmos width
XMP out in vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends switch_driver

* bench-only DC servos on v1 and v2, through gains of 0.3 and 1 into 1 ohm: each operating point is
* found with them closed, and each AC run holds their outputs where they settled, so they are open at
* every AC frequency. A gain of 10 or more, a limit or a 1e9 s low-pass stopped the operating point's
* search at some mismatch samples, and so did servo 1 at unit gain in range B at -40 C. Servo 1 sets
* gm1's input to the level that balances DAC1
gservo 0 servo xfront.o1n xfront.o1p 1
iservo 0 servo 0
rservo servo 0 1
einp inp_mid 0 servo 0 0.5
einn inn_mid 0 servo 0 -0.5
vinp inp_ac inp_mid dc 0.70 ac 0
vinn inn_ac inn_mid dc 0.70 ac 0 180
rinp inp_ac inp 1k
rinn inn_ac inn 1k
cinp inp 0 1p
cinn inn 0 1p

* servo 2 drives a current into the second integrator in place of gm2's offset and DAC2's held
* current, so integrator 2 stays off its rails
gservo2 0 servo2 o2p o2n 1
iservo2 0 servo2 0
rservo2 servo2 0 1
gdrive2 o2p o2n servo2 0 50u

* the operating points need more Newton steps than ngspice's default 100 in the last solve at the final
* gmin (itl1): with gm1's large cascodes the step from range A to range B, or the hold of a servo, fell back
* to a transient at some mismatch samples at 100 and at one tt sample at 400. Every operating point goes
* through dynamic gmin stepping: the direct attempt failed at each one examined, so it is skipped
* (noopiter), and a gmin step that fails stops at itl2=100 Newton steps. The steps that failed never
* converged at 1000 either (tt sample 1, range A: the same 37 gmin steps and the same operating point at
* 100 and at 1000, in 1,894 against 8,194 Newton steps with the direct attempt); over the sign-off's 60
* samples the row moved by at most 0.0002 dB and the held-code difference by 1e-6 of itself, and the
* bench's CPU time fell about sixfold
.option itl1=1000 itl2=100 noopiter
* the range-B halves of the loads are off, and their nodes need a start near their level
.nodeset v(servo)=0 v(xfront.o1p)=0.6 v(xfront.o1n)=0.6
.nodeset v(xfront.xgm1.rangep)={1.13 - 0.5*range_b} v(xfront.xgm1.rangen)={1.13 - 0.5*range_b}

.control
set num_threads=1
* passes 0 and 1 are the row, ranges A and B at the NRZ average. Pass 2 takes range A from the
* average to the two held codes in steps of the drivers' inputs and of servo 1's start, each
* operating point starting from the last
foreach pass 0 1 2
  if $pass = 2
    echo "psrr: held codes"
    set rangeb = 0
    set states = ( 0 1 2 )
  else
    set rangeb = $pass
    set states = ( 0 )
  end
  * range B starts from range A's operating point, which its own search missed at some samples
  if $pass = 1
    alter vrange dc = 0
  else
    alterparam range_b = $rangeb
    reset
    let range_input = @vdda[dc]
    alter vrange dc = $&range_input
  end
  let fullscale = 0.30/(1 + $rangeb)
  let vddval = @vdda[dc]

  foreach state $states
    alter @gservo[gain] = 0.3
    alter @gservo2[gain] = 1
    if $state = 1
      set steps = ( 0.5 1 )
    end
    if $state = 2
      set steps = ( 0 -1 )
    end
    if $state ne 0
      foreach step $steps
        let share = $step
        let drive = (share gt 0)*share*vddval
        let drive_rest = vddval - drive
        let back = (share lt 0)*(0 - share)*vddval
        let back_rest = vddval - back
        let preset = share*fullscale
        alter vdpb dc = $&drive_rest
        alter vdnb dc = $&drive
        alter vdpa dc = $&back
        alter vdna dc = $&back_rest
        alter iservo dc = $&preset
        op
      end
    end

    * settle with the servos closed, then hold them. Servo 1 works at a gain of 0.3 and settles twice,
    * the second time from the first one's output held in its source, so that integrator 1's imbalance
    * falls by about 1 + 0.3 times its DC gain (30 to 34 dB) each time, to less than a unit gain leaves:
    * at unit gain the search failed in range B at -40 C at most mismatch samples
    foreach settle 1 2
      op
      let servo_value = v(servo)
      let servo2_value = v(servo2)
      alter iservo dc = $&servo_value
      alter iservo2 dc = $&servo2_value
    end
    print v(servo) v(servo2) v(xfront.o1p) v(xfront.o1n) v(o2p) v(o2n)
    alter @gservo[gain] = 0
    alter @gservo2[gain] = 0
    alter iservo dc = $&servo_value
    alter iservo2 dc = $&servo2_value

    if $state = 0
      * input transfer at the NRZ average: DC to 20 MHz for the row's passes, near fs/2 for the held
      * codes' pass (each ac finds its operating point afresh, so each pass runs only the one it uses).
      * ngspice spreads a decade sweep's points back from its stop, so the stop is 10^7.3 Hz, which keeps
      * 10 MHz, where the row ends, on the grid
      alter vdda acmag = 0
      alter vinp acmag = 0.5
      alter vinn acmag = 0.5
      if $pass ne 2
        ac dec 10 1 19.9526231497meg
        let hin = mag(v(xfront.o1p) - v(xfront.o1n))
        set input_plot = $curplot
      else
        ac lin 9 12.4meg 13.2meg
        let hin = mag(v(xfront.o1p) - v(xfront.o1n))
        set input_fold_plot = $curplot
      end
      alter vinp acmag = 0
      alter vinn acmag = 0
    end
    if $pass ne 2
      * the row: supply transfer at the NRZ average
      alter vdda acmag = 1
      ac dec 10 1 19.9526231497meg
      let hsup = mag(v(xfront.o1p) - v(xfront.o1n))
      let hin_run = {$input_plot}.hin
      set wr_singlescale
      set wr_vecnames
      wrdata psrr_{$rangeb}.txt hin_run hsup
    end
    if $state ne 0
      * a held code, supply transfer within 400 kHz of fs/2
      alter vdda acmag = 1
      ac lin 9 12.4meg 13.2meg
      let hsup = v(xfront.o1p) - v(xfront.o1n)
      set supply_plot_{$state} = $curplot
    end
    alter vdda acmag = 0
    alter iservo dc = 0
    alter iservo2 dc = 0
  end
end

* held-code difference: the bitstream folds supply ripple near fs/2 into the band
let hin_run = {$input_fold_plot}.hin
let held_run = mag({$supply_plot_1}.hsup - {$supply_plot_2}.hsup)
wrdata held_0.txt hin_run held_run
.endc
.end
