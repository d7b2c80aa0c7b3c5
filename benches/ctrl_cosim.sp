* lipclk_ctrl in Icarus under ngspice: cold start, lock qualification, sleep and wake

.include $ROOT/spice/lipclk_ctrl_cosim.spice

* event times
* sleep rises 2 ns after a rising edge of the reference and falls mid-cycle
.param tpor=23n twide=130n tsleep=302n twake=356n tend=500n

vddd vddd 0 {vddd}

* reference: 100 MHz, 100 ps edges, 50 ohm
vref refraw 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref refraw ref 50

* firmware pins and the lock-window flag, through their drivers' resistance
vpor por_src 0 pwl(0 0 {tpor} 0 {tpor + 100p} {vddd})
rpor por_src por_n 1k
vsleep sleep_src 0 pwl(0 0 {tsleep} 0 {tsleep + 100p} {vddd} {twake} {vddd} {twake + 100p} 0)
rsleep sleep_src sleep 1k
vwide wide_src 0 pwl(0 {vdd} {twide} {vdd} {twide + 200p} 0)
rwide wide_src wide 1k

xctrl ref por_n sleep wide preset run pump_en pfd_en clk_ready vddd 0 lipclk_ctrl_cosim

* loads: a CMOS input and an estimated wire load on every net
xlref ref 0 0 vddd vddd ref_l sky130_fd_sc_hd__buf_2
xlpreset preset 0 0 vddd vddd preset_l sky130_fd_sc_hd__buf_2
xlrun run 0 0 vddd vddd run_l sky130_fd_sc_hd__buf_2
xlpump pump_en 0 0 vddd vddd pump_en_l sky130_fd_sc_hd__buf_2
xlpfd pfd_en 0 0 vddd vddd pfd_en_l sky130_fd_sc_hd__buf_2
xlready clk_ready 0 0 vddd vddd clk_ready_l sky130_fd_sc_hd__buf_2
cwref ref 0 20f
cwpreset preset 0 10f
cwrun run 0 30f
cwpump pump_en 0 10f
cwpfd pfd_en 0 20f
cwready clk_ready 0 10f

.save v(vddd) v(ref) v(por_n) v(sleep) v(preset) v(run) v(pump_en) v(pfd_en) v(clk_ready)
.tran 10p {tend}

.control
run
meas tran supply find v(vddd) at=1n
let half = supply / 2

* cold start, times after por_n rises
meas tran por_up when v(por_n)=half rise=1
meas tran preset_up when v(preset)=half rise=1
meas tran preset_down when v(preset)=half fall=1
meas tran run_up when v(run)=half rise=1
meas tran pump_up when v(pump_en)=half rise=1
meas tran pfd_up when v(pfd_en)=half rise=1
meas tran ready_up when v(clk_ready)=half rise=1
let preset_rise_ns = (preset_up - por_up) * 1e9
let preset_fall_ns = (preset_down - por_up) * 1e9
let preset_width_ns = (preset_down - preset_up) * 1e9
let run_rise_ns = (run_up - por_up) * 1e9
let pump_en_rise_ns = (pump_up - por_up) * 1e9
let pfd_en_rise_ns = (pfd_up - por_up) * 1e9
let clk_ready_rise_ns = (ready_up - por_up) * 1e9
echo "preset_rise_ns = $&preset_rise_ns"
echo "preset_fall_ns = $&preset_fall_ns"
echo "preset_width_ns = $&preset_width_ns"
echo "run_rise_ns = $&run_rise_ns"
echo "pump_en_rise_ns = $&pump_en_rise_ns"
echo "pfd_en_rise_ns = $&pfd_en_rise_ns"
echo "clk_ready_rise_ns = $&clk_ready_rise_ns"

* run must land while the reference is high, pfd_en while it is low
meas tran ref_up_before_run when v(ref)=half rise=last to=$&run_up
let run_after_ref_ns = (run_up - ref_up_before_run) * 1e9
meas tran ref_down_before_pfd when v(ref)=half fall=last to=$&pfd_up
let pfd_en_after_ref_ns = (pfd_up - ref_down_before_pfd) * 1e9
echo "run_after_ref_ns = $&run_after_ref_ns"
echo "pfd_en_after_ref_ns = $&pfd_en_after_ref_ns"

* sleep clears every output without a clock
meas tran sleep_up when v(sleep)=half rise=1
meas tran run_off when v(run)=half fall=1
meas tran pump_off when v(pump_en)=half fall=1
meas tran pfd_off when v(pfd_en)=half fall=1
meas tran ready_off when v(clk_ready)=half fall=1
let last_off = run_off
let last_off = last_off + (pump_off - last_off) * (pump_off gt last_off)
let last_off = last_off + (pfd_off - last_off) * (pfd_off gt last_off)
let last_off = last_off + (ready_off - last_off) * (ready_off gt last_off)
let sleep_clear_ns = (last_off - sleep_up) * 1e9
echo "sleep_clear_ns = $&sleep_clear_ns"

* wake: no preset, start after the synchroniser
meas tran sleep_down when v(sleep)=half fall=1
meas tran wake_preset_peak max v(preset) from=$&sleep_down
meas tran run_again when v(run)=half rise=2
meas tran pfd_again when v(pfd_en)=half rise=2
meas tran ready_again when v(clk_ready)=half rise=2
let wake_preset_high = wake_preset_peak gt half
let wake_run_ns = (run_again - sleep_down) * 1e9
let wake_pfd_en_ns = (pfd_again - sleep_down) * 1e9
let wake_clk_ready_ns = (ready_again - sleep_down) * 1e9
echo "wake_preset_high = $&wake_preset_high"
echo "wake_run_ns = $&wake_run_ns"
echo "wake_pfd_en_ns = $&wake_pfd_en_ns"
echo "wake_clk_ready_ns = $&wake_clk_ready_ns"
.endc
.end
