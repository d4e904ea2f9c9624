// Small and-or-invert network

module small_logic (x, y, z, w, a, b, c, d, e, f);
  output x, y, z, w;
  input a, b, c, d, e, f;

  wire p, q, r, s, t, m;

  // Form OAI21 terms
  assign p = ~((a | b) & c);
  assign q = ~((d | e) & f);
  assign r = ~((a | d) & (b | e));

  // Form majority and select terms
  assign m = (a & b) | (b & c) | (a & c);
  assign s = f ? (p & q) : (r | m);
  assign t = ~((p | q) & (c | f));

  // Drive outputs
  assign x = ~((s | t) & (m | d));
  assign y = (p & ~e) | (q & a) | (r & ~b);
  assign z = ~(m & (t | e) & (s | d));
  assign w = (x & y) | ~(a | f);
endmodule
