"""Ivmon error-detecting flip-flops for SKY130, generated with gdstk."""
