* child with a model path under the root
.model sar d_cosim simulation="$ROOT/build/rtl/x.so"
