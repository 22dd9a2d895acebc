rtl/kauri_cosim.sv
rtl/kauri_sync.sv
rtl/kauri_pick.sv
rtl/kauri_sampler.sv
rtl/kauri_regs.sv
rtl/kauri_gear.sv
rtl/kauri_pi.sv
rtl/kauri_lockdet.sv
rtl/kauri_seq.sv
rtl/kauri_ctrl.sv
