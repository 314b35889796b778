* Appended to the circuit of the gain-change bench, so that the model meets exactly its
* twelve changes at both skews.
.control
save v(vout)
set skew_names = ( late early )
foreach skew 1 -1
  alterparam skew = $skew
  reset
  tran 10n 371u 0 10n
  set name = $skew_names[1]
  if $skew < 0
    set name = $skew_names[2]
  end
  wrdata gain_change_$name v(vout)
  destroy all
end
.endc
.end
