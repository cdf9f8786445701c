misfold drift: the offset at a held trim code, IP as used
* The signed trim code (code) and the source's own offset (vos, volts, INP above INN) come as
* parameters. offset_mv is the differential output / 4, signed, so it includes vos.
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/ip_as_used.inc
.csparam code_held = {code}
.csparam vos_src = {vos}
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(code) v(vdiff)
.control
set num_threads=1

* hold the code, apply the offset
* Between integers the decoder moves the pins along its sweep path, so such a code is refused.
if abs(code_held - floor(code_held + 0.5)) > 1e-9
  echo "drift: code $&code_held is not an integer: no figure"
else
  alter vcode dc = $&code_held
  alter vdiff dc = $&vos_src
  op

  * print the offset at the pins
  let offset_mv = 1000*(v(outp) - v(outn))/4
  let code_read = v(code)
  echo "code_held = $&code_read"
  echo "offset_mv = $&offset_mv"
end
.endc
.end
