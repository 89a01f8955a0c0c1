* GATE-OXIDE STRESS OF THE GATED DEVICES
* A control block that a deck includes after its own, once its transient has run. The deck
* sets the string gated_list (for each gated device a name, its drain node and its source
* node), the vector gate (the gated line) and the scalars t_wake and t_sleep (the AWAKE
* edges of the wake and the sleep entry).
* Gate to drain and gate to source of every device, at every time point of the whole run,
* with no margin and no window. The largest is printed with its device and time, and apart
* for the wake, the conversions and the sleep entry, which split at 2 us after the wake and
* at the sleep entry's AWAKE edge less 1 us.
* A node missing from the run leaves 1 kV in its place, so that the figure fails.
.control
let vss = 0*gate
let phase_wake = time lt (t_wake + 2e-6)
let phase_sleep = time gt (t_sleep - 1e-6)
let phase_convert = (1 - phase_wake)*(1 - phase_sleep)
let gated_max = 0
let wake_max = 0
let convert_max = 0
let sleep_max = 0
let worst_time = 0
set worst_device = none
let entries = $#gated_list/3
let count = 0
while count < entries
  let index = 3*count + 1
  set device = $gated_list[$&index]
  let index = index + 1
  set drain_node = $gated_list[$&index]
  let index = index + 1
  set source_node = $gated_list[$&index]
  let drain = 1e3 + 0*gate
  let source = 1e3 + 0*gate
  let drain = $drain_node
  let source = $source_node
  let across = abs(gate - drain)
  let across_source = abs(gate - source)
  let across = across*(across ge across_source) + across_source*(across_source gt across)
  if vecmax(across) > gated_max
    let gated_max = vecmax(across)
    let at = across eq gated_max
    let worst_time = vecmax(time*at)
    set worst_device = $device
  end
  if vecmax(across*phase_wake) > wake_max
    let wake_max = vecmax(across*phase_wake)
  end
  if vecmax(across*phase_convert) > convert_max
    let convert_max = vecmax(across*phase_convert)
  end
  if vecmax(across*phase_sleep) > sleep_max
    let sleep_max = vecmax(across*phase_sleep)
  end
  let count = count + 1
end
let worst_us = worst_time*1e6
echo "gated_max_v = $&gated_max"
echo "worst gated device: $worst_device at $&worst_us us"
echo "gated_wake_max_v = $&wake_max"
echo "gated_convert_max_v = $&convert_max"
echo "gated_sleep_entry_max_v = $&sleep_max"
.endc
