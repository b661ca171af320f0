* idac bias loop: loop gain of the input stage's amplifier, opened at its sense gate
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/idac_array.sp

VA VDD 0 {vdd}
VR VREF 0 {vref}
XREF IREF VREF 0 idac_reference

* The IREF route from the accelerator's reference: 1 pF, and 5 pF in the second run, the most
* that the datasheet allows.
.param cpin = 1p
CP IREF 0 {cpin}

XBIAS IREF SENSE VBP VBC VDD 0 idac_bias
XARRAY C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 CB0 CB1 CB2 CB3 DUMP VBP VBC VDD 0 idac_array

* Unit and bit drains held where their conducting switches hold them at code 255, DUMP at the
* system's level.
VC CH 0 0.6
RC0 CH C0 10
RC1 CH C1 10
RC2 CH C2 10
RC3 CH C3 10
RC4 CH C4 10
RC5 CH C5 10
RC6 CH C6 10
RC7 CH C7 10
RC8 CH C8 10
RC9 CH C9 10
RC10 CH C10 10
RC11 CH C11 10
RC12 CH C12 10
RC13 CH C13 10
RC14 CH C14 10
RC15 CH C15 10
RC16 CH C16 10
RC17 CH C17 10
RCB0 CH CB0 10
RCB1 CH CB1 10
RCB2 CH CB2 10
RCB3 CH CB3 10
VHD HD 0 {vhold}
RHD HD DUMP 10

* Loop opened at the sense gate: LB closes it at DC, CB drives the gate in AC. The gate draws
* no current, so the pin's side sees its own load unchanged.
LB IREF SENSE 1e9
CB SENSE DRIVE 1
VDRIVE DRIVE 0 DC 0 AC 1

* VSET is held in AC. A pin that moves changes the reference's current, the stack's and so VSET,
* which the open amplifier would multiply into a positive loop of its own. With the loop closed
* that path has a gain of about 0.04 at tt (the loop gain at 1 kHz with VSET held and free), and
* the supply and startup benches run it.
CSET xbias.vset 0 1

.control
set num_threads=1
foreach run 1 5
  if $run eq 5
    alterparam cpin = 5p
    reset
  end
  ac dec 40 1k 1g
  let loop = -v(iref) / v(sense)
  let gain_db = db(loop)
  let phase = 180 / pi * cph(loop)
  let relative = phase - phase[0]
  meas ac unity_hz when gain_db=0
  meas ac phase_unity find relative when gain_db=0
  let margin = 180 + phase_unity
  let low_gain = gain_db[0]
  let low_phase = phase[0]
  let unity_mhz = unity_hz / 1e6
  if $run eq 1
    echo "loop_gain_db = $&low_gain"
    echo "loop_phase_low_deg = $&low_phase"
    echo "unity_mhz = $&unity_mhz"
    echo "phase_margin_deg = $&margin"
  else
    echo "unity_5pf_mhz = $&unity_mhz"
    echo "phase_margin_5pf_deg = $&margin"
  end
end
.endc
.end
