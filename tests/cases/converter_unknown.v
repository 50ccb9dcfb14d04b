/* Converter case: a cell that no kit has */
module unknown_case(a, y);
  input a;
  wire a;
  output y;
  wire y;
  nokit_inv_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
