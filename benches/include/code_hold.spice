* pixel register held at code_v
.control
let index = 0
foreach place 1 2 4 8 16
  let level = (floor($code_v/$place) - 2*floor($code_v/(2*$place)))*$supply_v
  alter vcode$&index dc = $&level
  let index = index + 1
end
.endc
