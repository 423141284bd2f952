* write-trip search of the wtrip decks, which set bench, wordline and the figure names
.control
save v(xdut.q) v(xdut.qb)

* Search state lives in shell variables, because each tran opens a new plot
* and a vector stays in the plot where it was made.
set top = $&vsup
set tstop = $&tend

foreach s 0 1
  alterparam s0=$s
  set trip = $top

  * try at 0 V
  alterparam lvl=0
  reset
  tran 10p $tstop
  let n = length(v(xdut.q)) - 1
  let flipped = abs((v(xdut.q)[n] gt v(xdut.qb)[n]) - $s)

  * A state that flips with the word line at 0 V is not held, and one that the top
  * level does not write has no trip. Both print the top of the range, and the echo says which.
  if flipped
    echo "$bench: the stored $s flips with $wordline at 0 V, so it is not held; the top of the range is printed"
  else

    * try at the top
    alterparam lvl=$top
    reset
    tran 10p $tstop
    let n = length(v(xdut.q)) - 1
    let flipped = abs((v(xdut.q)[n] gt v(xdut.qb)[n]) - $s)
    if flipped

      * bisection of [0, top]
      set lo = 0
      set hi = $top
      repeat 10
        let mid = ($lo + $hi) / 2
        set mid = $&mid
        alterparam lvl=$mid
        reset
        tran 10p $tstop
        let n = length(v(xdut.q)) - 1
        let flipped = abs((v(xdut.q)[n] gt v(xdut.qb)[n]) - $s)
        if flipped
          set hi = $mid
        else
          set lo = $mid
        end
      end
      set trip = $hi
    else
      echo "$bench: the stored $s is not written at the top of the range, $wordline at $top V; the top is printed"
    end
  end

  if $s = 0
    let $figure_0to1 = $trip
    print $figure_0to1
  else
    let $figure_1to0 = $trip
    print $figure_1to0
  end
end
.endc
