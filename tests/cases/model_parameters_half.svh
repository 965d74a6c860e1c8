// Model parameters with a known gain at setting 8: (1 + 1 + 2 + 3) x 0.5 = 3.5
defparam model.UNIT_RATIO_0 = 1.0;
defparam model.UNIT_RATIO_1 = 1.0;
defparam model.UNIT_RATIO_2 = 2.0;
defparam model.UNIT_RATIO_3 = 3.0;
defparam model.LOOP_STATIC_ACCURACY = 0.5;
