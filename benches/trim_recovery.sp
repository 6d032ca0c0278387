ASATRIM trim recovery after a full-scale decision
.include $ROOT/cells/comparator_trim.spice

* A word of pol 1 and coarse 13 trims about 15 mV, a 3-sigma column.
.param kick=0 period=71.428571n

* supply, vcm and clock through their source impedances
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vcm vcm_source 0 0.70
Rcm vcm_source vcm 10
Vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50

* inputs, with a full-scale kick during the first cycle only
Vinp inp_source 0 0.70
Vkick_p kick_p inp_source dc 0 pwl(0 0 1n {kick/2} {period-0.1n} {kick/2} {period} 0)
Rinp kick_p top_p 1k
Vinn inn_source 0 0.70
Vkick_n kick_n inn_source dc 0 pwl(0 0 1n {-kick/2} {period-0.1n} {-kick/2} {period} 0)
Rinn kick_n top_n 1k

* trim word 1_01101_000000
Vtrim11 trim11 0 {vdd}
Vtrim10 trim10 0 0
Vtrim9 trim9 0 {vdd}
Vtrim8 trim8 0 {vdd}
Vtrim7 trim7 0 0
Vtrim6 trim6 0 {vdd}
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* comparator, references and top-plate load
Xbias nbias vdd 0 bias
Xtrim_reference vcm tcoarse tfine vdd 0 trim_reference
Xcomparator top_p top_n clk_comp comp trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ nbias tcoarse tfine vdd vdd 0 comparator_trim
Xarray_p top_p vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac_array
Xarray_n top_n vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac_array
Xclock clk clk_comp clk_logic vdd 0 clock_buffer
Cload comp 0 10f
Cload_logic clk_logic 0 10f

* Start the comparator's SR latch on one side, since it holds while the clock is low
.nodeset v(comp)=0

* The current tolerance is 100 pA, as in the whole-circuit transients. At 1 pA the deck
* stopped on "timestep too small" at ff, 1.26 V, 0 C, and at 100 pA it ran through there,
* but such stops follow the sequence of steps, so this is no cure for them.
.option abstol=1e-10

.control
* Find the threshold of the second decision after a rest, a negative and a positive kick.
* Each search steps from where the threshold is expected, doubling the step until the
* decision changes, and bisects that bracket down to one 4.9 uV cell of +-80 mV. The
* decisions are monotonic in the input, so this gives the cell of a 15-step bisection.
let cell = 0.16 / 32768
let level = 0
let guess = 0.015
let stride = 256
foreach kick_value 0 -0.8 0.8
  alterparam kick = $kick_value
  reset
  let n_test = floor((guess + 0.08) / cell + 0.5)
  let n_low = -1
  let n_high = -1
  let searching = 1
  while searching > 0
    let middle = n_test * cell - 0.08
    let plus = 0.7 + middle / 2
    let minus = 0.7 - middle / 2
    alter Vinp dc = $&plus
    alter Vinn dc = $&minus
    tran 100p 140n 0 500p
    meas tran decision find v(comp) at=139n
    let half = v(vdd)[0] / 2
    set decided = "$&decision"
    set half_level = "$&half"
    set run_plot = $curplot
    setplot const
    destroy $run_plot
    if $decided > $half_level
      let n_high = n_test
    else
      let n_low = n_test
    end
    if n_high < 0
      if n_low >= 32767
        let n_high = 32768
        let searching = 0
      else
        let n_test = n_low + stride
        let stride = 2 * stride
        if n_test > 32767
          let n_test = 32767
        end
      end
    else
      if n_low < 0
        if n_high <= 1
          let n_low = 0
          let searching = 0
        else
          let n_test = n_high - stride
          let stride = 2 * stride
          if n_test < 1
            let n_test = 1
          end
        end
      else
        if n_high - n_low > 1
          let n_test = floor((n_low + n_high) / 2)
        else
          let searching = 0
        end
      end
    end
  end
  let threshold = ((n_low + 0.5) * cell - 0.08) * 1000
  echo "threshold_mv = $&threshold"
  let level = level + 1
  if level eq 1
    let rest = threshold
    echo "trim_rest_mv = $&rest"
    let guess = rest / 1000
  else
    let shift = abs(threshold - rest)
    if level eq 2
      let after_negative = shift
    else
      let after_positive = shift
    end
  end
  let stride = 64
end
let worst = after_negative
if after_positive gt after_negative
  let worst = after_positive
end
echo "trim_recovery_mv = $&worst"
shell tclsh $ROOT/tcl/cpu_time.tcl
.endc
.end
