[default]
processes = ["tt"]
temperatures = [27.0]
cells = ["sky130_fd_sc_hd__inv_2"]
corners = ["tt_025C_1v80"]
[[default.device]]
flavour = "sky130_fd_pr__nfet_01v8"
sizes = [[0.65, 0.15
