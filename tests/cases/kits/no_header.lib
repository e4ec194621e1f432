/* Kit reader case with made-up numbers */
cell (case_dff) {
  area : 1;
}
