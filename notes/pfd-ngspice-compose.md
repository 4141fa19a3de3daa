# pfd benches: ngspice `compose ... values` reads "-1000p -700p" as a subtraction

Cause: `compose dtv values -1000p -700p -500p ...` made one value, -3250p (the sum), so the sweep
ran the wrong phase offsets (first run of `benches/pfd/pfd_sweep.sp`).

Fix: put each negative value in parentheses: `compose dtv values (-1000p) (-700p) ...`.
