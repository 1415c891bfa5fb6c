* two cells
.SUBCKT Tail ibias out en avdd avss
.ends
  .subckt cdac top bal
.ends cdac
