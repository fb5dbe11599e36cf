# RAPT, the Rail Amplifier Primitive Toolkit
