"""licspine: multiplying DLL and reflection clock spine on ASAP7."""
