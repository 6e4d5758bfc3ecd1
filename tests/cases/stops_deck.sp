* stops between printed lines
vsource in 0 sin(0 1 1meg)
rload   in 0 1k
.control
let t = 0
let k = 0
while k < 400
  let t = t + 10n
  stop when time ge $&t
  if k = 0
    tran 1n 10u
  else
    resume
  end
  echo "reading $&k of a block run with a line long enough to reach a buffer edge"
  let k = k + 1
end
.endc
.end
