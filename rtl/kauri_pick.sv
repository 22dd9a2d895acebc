// Two-way select that a falling-edge sample drives in front of the registers.
// Synthesis keeps it a module of its own, so the sample stays the last select
// and is never merged back into the logic that prepares either outcome.
(* keep_hierarchy *)
module kauri_pick #(
  parameter int WIDTH = 1
) (
  input  logic             select,
  input  logic [WIDTH-1:0] zero,
  input  logic [WIDTH-1:0] one,
  output logic [WIDTH-1:0] q
);

  assign q = select ? one : zero;

endmodule
