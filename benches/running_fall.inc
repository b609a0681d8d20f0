* Largest fall of out below its running peak
* Takes vout and tvec over n points, and the window t_from to t_to; gives fall.
let peak = -1
let fall = 0
let i = 0
while i < n
  if tvec[i] ge t_from
    if tvec[i] le t_to
      if vout[i] gt peak
        let peak = vout[i]
      end
      if peak - vout[i] gt fall
        let fall = peak - vout[i]
      end
    end
  end
  let i = i + 1
end
