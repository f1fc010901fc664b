# reference sizing whose units lack a size
reference_units {
    mirror   {0.63 12.55}
    pair
}
reference_sigma 1.2e-02
