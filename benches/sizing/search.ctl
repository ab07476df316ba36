* BIAS SEARCH
* Newton steps on Vbe in the log of Ic, clamped to 50 mV a step
let itarget = @ITARGET@
let vbe = @VBE_START@
let vtherm = @VTHERM@
let step = 0
let error = 1
while step < @SEARCH_LIMIT@
  alter vbias dc = vbe
  op
  let icoll = i(vcs1)
  let error = ln(icoll/itarget)
  if abs(error) < 1e-6
    break
  end
  let change = vtherm*error
  if change > 0.05
    let change = 0.05
  end
  if change < -0.05
    let change = -0.05
  end
  let vbe = vbe - change
  let step = step + 1
end
let search_steps = step
let search_error = error
let vbe_final = vbe
print search_steps search_error vbe_final > @RESULT@
