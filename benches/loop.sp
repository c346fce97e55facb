loop: phase margins at the chosen code, hold and track differential loops and the hold common-mode loop
.include benches/loop.inc
.end
