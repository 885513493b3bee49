"""Changes to the sequencer's source that the sequencer tests plant in copies of it, each a
list of (old, new) pairs applied in order. Shared by the Icarus testbench's tests and the
d_cosim deck's tests, which must catch the same slips."""

# RST is let go as reset ends, instead of at tick 10 of the first row; in reset it stays on.
RST_LET_GO_AS_RESET_ENDS = [
    ("    rst_d   = next_first_row;\n", "    rst_d   = 1'b0;\n"),
    ("rst_d   = (next_first_row && next_tick < FIRST_RST_OFF) ||",
     "rst_d   = (1'b0 && next_tick < FIRST_RST_OFF) ||"),
]

# XFER lets go at tick 24 of the first row after reset and at tick 4 of later rows, on a flag
# set by reset and cleared at tick 24 of the first row.
XFER_HELD_IN_FIRST_ROW_ONLY = [
    ("  // phase decode of the coming tick\n",
     """  logic xfer_held;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      xfer_held <= 1'b1;
    else if (next_running && next_tick == XFER_OFF)
      xfer_held <= 1'b0;
  end

  // phase decode of the coming tick
"""),
    ("xfer_d  = next_tick < XFER_OFF ||", "xfer_d  = next_tick < (xfer_held ? XFER_OFF : 7'd4) ||"),
]

# AE is off from tick 0 to tick 19 of the first row.
NO_FIRST_ROW_AE = [("ae_d    = next_first_row || ", "ae_d    = ")]


def apply(text, changes):
    """The text with each change made once; a change whose old text is missing raises."""
    for old, new in changes:
        if old not in text:
            raise ValueError(f"{old!r} is not in the source")
        text = text.replace(old, new, 1)
    return text
