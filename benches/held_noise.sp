* imara-pulse held input stage, input-referred current noise against Cdl, from .noise

.include lib/kit_typ.spice
.include ../analog/input_mirror.spice
.include ../analog/input_mirror_held.spice

.param vdd=1.2 is_sensor=10n cdl=1n rsol=1k gbw=1Meg present=0
.csparam is_sensor={is_sensor}
.csparam present={present}

.include lib/vbn_reference.spice

Vsupply vdd 0 {vdd}
Vreference reference 0 {vdd}
Xreference vbn reference 0 vbn_reference

* vwe straight from a source, because the noise of the pin's own source is not the converter's
Vwe vwe 0 0.75

* Cell of three_electrode_cell_tap, written out so that Ifar can be the .noise input. Keep its
* elements and values the same as the subcircuit's.
Cdl we surface {cdl}
Rct we surface 10G
Ifar we surface dc {is_sensor - (0.6 - is_sensor*rsol/2)/10G} ac 1
Ru surface tap {rsol/2}
Rrest tap counter {rsol/2}

* Bench potentiostat. Its resistors are noiseless, because the noise of the potentiostat is not the
* converter's. Ru, Rrest and Rct keep theirs as part of the cell.
Vsetpoint tap_held tap dc 0.6
Gcontrol 0 pole we tap_held 1m
Rpole pole 0 100Meg noisy=0
Cpole pole 0 {1m/(6.2831853*gbw)}
Edrive drive 0 pole 0 1
Rdrive drive counter 100k noisy=0

* held block, or the present input mirror with present=1
.if (present == 1)
Xmirror we out vdd 0 input_mirror
.nodeset v(we)={vdd-0.6} v(xmirror.gate)={vdd-0.5}
.else
Xheld we vwe out vbn vdd 0 input_mirror_held
.endif

* out held at vref, its current as the output voltage
Vhold out 0 0.60
Hsense sense 0 Vhold 1

.control
let failures = 0

* One line a point. The present mirror is run at Cdl 1 nF and 1 MHz alone, and its we sits near
* vdd - 0.6 V, so only its copy is checked.
foreach capacitance 0.1n 1n 10n 1u
  foreach bandwidth 10k 1Meg
    let wanted = not present or (($capacitance = 1n) and ($bandwidth = 1Meg))
    if wanted
      alterparam cdl=$capacitance
      alterparam gbw=$bandwidth
      reset
      set stage = held
      if present
        set stage = present
      end
      set label = "$stage cdl=$capacitance rsol=1k gbw=$bandwidth is=$&is_sensor"

      * check the operating point
      op
      let offset = v(we) - v(vwe)
      let copy = i(vhold)/is_sensor
      let bad = abs(copy - 1) gt 0.02 or (not present and abs(offset) gt 20m)
      if bad
        echo point $label: operating point off, we-vwe $&offset V out/I_S $&copy
        let failures = failures + 1
      else
        noise v(sense) ifar dec 20 1 1k
        let input_rms = inoise_total
        let output_rms = onoise_total
        echo point $label: input $&input_rms A output $&output_rms A
      end
      destroy all
    end
  end
end

echo failed points: $&failures
.endc
.end
