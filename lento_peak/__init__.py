"""Lento-peak design package"""
